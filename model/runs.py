import os
import pathlib
import re
import string
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TROUBLE = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|aborted|no such vector|cannot open"
                     r"|is not available|unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def legwin_body():
    """The legwin subcircuit's lines at top level, so that the core's ports are bench nets."""
    text = (ROOT / "spice" / "legwin.spice").read_text()
    match = re.search(r"^\.subckt legwin .*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise RunError("spice/legwin.spice: no subcircuit legwin")
    lines = [line for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]
    return "\n".join(re.sub(r"\bvss\b", "0", line) for line in lines)


def inner_net(netlist, block, net):
    """Name of a net inside a core block: flat on the extracted core, hierarchical on the schematic."""
    text = pathlib.Path(netlist).read_text()
    core = re.search(r"^\.subckt legwin_core .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not core:
        raise RunError(f"{netlist}: no subcircuit legwin_core")
    flat = f"{block}_{net}"
    if re.search(rf"\s{flat}(\s|$)", core.group(0), re.MULTILINE):
        return f"xcore.{flat}"
    if re.search(rf"^{block}\s", core.group(0), re.MULTILINE | re.IGNORECASE):
        return f"xcore.{block}.{net}"
    raise RunError(f"{netlist}: legwin_core has neither a net {flat} nor an instance {block}")


def write_deck(template, folder, **values):
    text = (DECKS / template).read_text()
    deck = pathlib.Path(folder) / template
    deck.write_text(string.Template(text).safe_substitute(values))
    return deck


def ngspice(deck, osdi=()):
    """Run a deck in its folder on one thread with the kit's start-up file; fail on any ngspice error."""
    folder = deck.parent
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    lines = [kit.read_text(), "set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if result.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit {result.returncode}"
        raise RunError(f"{deck.name}: {reason} (see {log})")
    return text
