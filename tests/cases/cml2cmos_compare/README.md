# Recorded comparison runs

ngspice logs of benches/sizing/cml2cmos_compare.py, kept so that its tests can read the harness's own decks'
output without ngspice. Each file is run.log as the harness wrote it, untrimmed.

| file | deck, candidate, corner | from |
|---|---|---|
| today_typ_dc.log | dc, today, typ | `python3 benches/sizing/cml2cmos_compare.py today topo_a topo_a_fast topo_a_3stage`, OUT/today/typ/dc |
| today_typ_cin.log | cin, today, typ | the same run, OUT/today/typ/cin |

The figures that run reported for today at typ are 8.5 mV of hysteresis, trip points at 4.2 and -4.2 mV,
200.8 uA in the stage-1 loads, 970 uW in both states, and 28.7 fF and 34.6 fF on INP for the CML and the
+-10 mV steps.
