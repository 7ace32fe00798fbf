# Recorded bench runs

Output of our benches on the netlists that `signoff extract` writes, kept so that the tests can run the
benches' scripts on real waves without ngspice. Each file is as the bench wrote it, except where said. The
node_b, toggle and fmin runs were made on the sequential cells as drawn at commit 94daeab, before the cn inverter,
so they hold the figures of that circuit; the tests judge the scripts on them, not today's cells.

| file | bench, corner | from |
|---|---|---|
| cml2cmos_dc_typ.log | cml2cmos_dc, typ | run.log of the bench, trimmed to its result lines (its first line says so) |
| node_b_typ.log | node_b, typ | post.log of `signoff sim signoff/localclockcells.toml node_b --corner typ` |
| node_b_typ_waves.txt | node_b, typ | node_b.txt of that run, rows from 3.0 to 6.3 ns, without the current columns |
| toggle_div2_typ_45_5.0.txt | toggle, typ | waves.txt of lo_tspc_div2_1 at 45% duty and 5.0 GHz, `signoff sim signoff/localclockcells.toml toggle` |
| toggle_div2_typ_45_5.1.txt | toggle, typ | the same run at 5.1 GHz, the first failing point |
