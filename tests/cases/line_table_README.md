# Line tables

`line_table_tt.csv`, `line_table_ss.csv` and `line_table_ff.csv` are the delay tables
(`line_delays.csv`) that the `line` bench (`benches/line.py`) writes, from schematic
simulations of one line in place at the corner in the file's name. Each holds the coarse
sweep of every coarse code at f = 0 and a fine sweep over the two coarse steps around the
3.2 GHz code. The logic bench reads them through the model's `Line.from_table`, so it needs
no simulation of its own, and the ripple bench takes from them the code nearest T/4 at
1.6 GHz, at which it holds line A.

They were made at commit 918122f, before the line bench's transients took `.options klu`
(which moves edge times by under 0.01 ps), by

```
signoff sim signoff/qdll.toml line --corner tt -j 1 --out build/signoff/tables-tt
signoff sim signoff/qdll.toml line --corner ss -j 1 --out build/signoff/tables-ss
signoff sim signoff/qdll.toml line --corner ff -j 1 --out build/signoff/tables-ff
```

and copied unchanged from `build/signoff/tables-CORNER/spec/line/CORNER/line_delays.csv`.
They must be made again when the line, its cells or its load change.

| corner | Dmin | Dmax | coarse step |
|---|---|---|---|
| tt | 30.54 ps | 239.76 ps | 9.097 ps |
| ss | 39.42 ps | 331.50 ps | 12.699 ps |
| ff | 25.19 ps | 183.12 ps | 6.867 ps |
