# A mismatch file without its pMOS fits
pairs = 100

[n.all]
a_mv_um = 11.38

[n.tt_025C_3v30]
a_mv_um = 10.72

[n.ss_125C_2v97]
a_mv_um = 12.36

[n.ss_n40C_2v97]
a_mv_um = 11.07
