# Line tables

`line_table_tt.csv`, `line_table_ss.csv` and `line_table_ff.csv` are the delay tables
(`line_delays.csv`) that the `line` bench (`benches/line.py`) writes, from schematic
simulations of one line in place at the corner in the file's name. Each holds the coarse
sweep of every coarse code at f = 0 and a fine sweep over the two coarse steps around the
3.2 GHz code. The logic bench reads them through the model's `Line.from_table`, so it needs
no simulation of its own, and the ripple bench takes from them the code nearest T/4 at
1.6 GHz, at which it holds line A.

They were made by the line bench with 6-fin chain gates, by

```
signoff sim signoff/qdll.toml line --corner tt --out build/line-tt
signoff sim signoff/qdll.toml line --corner ss --out build/line-ss
signoff sim signoff/qdll.toml line --corner ff --out build/line-ff
```

and copied unchanged from `build/line-CORNER/spec/line/CORNER/line_delays.csv`.
They must be made again when the line, its cells or its load change.

| corner | Dmin | Dmax | coarse step |
|---|---|---|---|
| tt | 26.31 ps | 235.08 ps | 9.077 ps |
| ss | 34.06 ps | 325.34 ps | 12.665 ps |
| ff | 21.59 ps | 179.29 ps | 6.856 ps |
