`localclockcells_typ_1p20V_25C.lib` is the typical Liberty as `make lib` wrote it at commit 94daeab, before the
cn inverter was added to the three sequential cells. tests/test_specify.py reads its figures, so the reader and
writer of the specify blocks are tested on a file that does not move when the cells are characterised again.
