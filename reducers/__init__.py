from reducers.table import ReducerError, Table, pick, read_table
