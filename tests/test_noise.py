import numpy as np
import pytest

SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50
GRID = 1e7 * np.arange(240, 536)


def write(wrdata, density):
    return wrdata("noise.dat", "frequency", GRID, {"inoise_spectrum": np.broadcast_to(density, GRID.shape)})


def test_source_noise_gives_3_db(wrdata, reduce):
    result = reduce("noise", write(wrdata, np.sqrt(SOURCE_NOISE)))
    assert result.code == 0
    assert result.figures == pytest.approx({"nf_2g44_db": 3.0103, "nf_5g25_db": 3.0103}, abs=1e-3)


def test_noiseless_gives_0_db(wrdata, reduce):
    result = reduce("noise", write(wrdata, 0.0))
    assert result.figures == pytest.approx({"nf_2g44_db": 0, "nf_5g25_db": 0}, abs=1e-4)


def test_each_band_at_its_own_point(wrdata, reduce):
    density = np.full(len(GRID), np.sqrt(7 * SOURCE_NOISE))
    density[GRID == 2.44e9] = np.sqrt(SOURCE_NOISE)
    density[GRID == 5.25e9] = np.sqrt(3 * SOURCE_NOISE)
    result = reduce("noise", write(wrdata, density))
    assert result.figures["nf_2g44_db"] == pytest.approx(3.0103, abs=1e-3)
    assert result.figures["nf_5g25_db"] == pytest.approx(6.0206, abs=1e-3)


def test_negative_density(wrdata, reduce):
    density = np.full(len(GRID), 1e-9)
    density[3] = -1e-9
    result = reduce("noise", write(wrdata, density))
    assert result.code == 2 and "negative inoise_spectrum" in result.err and result.out == ""


def test_non_finite_density(tmp_path, wrdata, reduce):
    path = write(wrdata, 1e-9)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " inf"
    path.write_text("\n".join(lines) + "\n")
    result = reduce("noise", path)
    assert result.code == 2 and "line 6: inf is not finite" in result.err


def test_band_point_missing(wrdata, reduce):
    result = reduce("noise", wrdata("noise.dat", "frequency", GRID[GRID < 5e9], {"inoise_spectrum": 1e-9}))
    assert result.code == 2 and "of 5.25 GHz" in result.err
