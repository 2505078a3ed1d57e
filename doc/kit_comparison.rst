Comparison with the kit
=======================

Both columns were characterised by ixtrak_char, the characteriser of this project, on netlists that ``signoff extract`` wrote with wiring resistance, so like is compared with like. The Ixtrak figures were read from build/lib/ixtrak_15t__tt_025C_1v80.lib and build/lib/ixtrak_15t__ss_100C_1v60.lib, the kit's figures from build/reference/lib/hd_reference__tt_025C_1v80.lib and build/reference/lib/hd_reference__ss_100C_1v60.lib, and the access tracks from build/reports/pin_access.txt and build/reports/pin_access_hd.txt. Every ratio is Ixtrak over the kit, and it is given as n/a where either figure is zero or negative. This document is written by ``make kit-comparison`` (study/kit_comparison.py) and must not be edited.

Summary
-------

=========  =====  ============  ============  ============  ============  ============  ============  ==============  ==============
cell       area   delay ratio   delay ratio   energy ratio  energy ratio  EDP ratio     EDP ratio     tracks in, out  tracks in, out
           ratio  tt_025C_1v80  ss_100C_1v60  tt_025C_1v80  ss_100C_1v60  tt_025C_1v80  ss_100C_1v60  Ixtrak          kit
=========  =====  ============  ============  ============  ============  ============  ============  ==============  ==============
inv_4      1.28   0.80          0.75          0.98          0.98          0.78          0.74          3, 11           1, 6
inv_8      1.18   0.82          0.77          0.98          0.99          0.80          0.75          3, 11           1, 6
inv_16     1.20   0.81          0.76          1.00          1.00          0.81          0.77          3, 11           1, 6
clkinv_8   1.15   0.80          0.73          1.06          1.06          0.85          0.77          3, 11           1, 5
buf_8      1.42   0.83          0.78          1.00          1.01          0.83          0.78          3, 11           1, 3
clkbuf_16  1.28   0.87          0.79          0.95          0.95          0.82          0.75          3, 11           2, 6
=========  =====  ============  ============  ============  ============  ============  ============  ==============  ==============

Delay, energy and EDP are the FO4 figures below, and the area ratio is taken at tt_025C_1v80. The tracks are the fewest distinct met1 tracks that reach the pin at its worst orientation in the pin-access report, for A and then the output, and they do not depend on the corner.

Figures
-------

Timing and energy are read from the tables by bilinear interpolation at input slews of 53.1 and 282 ps and at the loads of points 1, 3 and 5 of the Ixtrak load index at tt_025C_1v80, counting from 0. Rise and fall energy are the internal energies of the Liberty tables, which exclude leakage and the C V^2 of the load, so the fall energy can be negative at small slews and then has no ratio. Leakage is given for each state of the input.

The FO4 figures place the cell in a chain of copies of itself, in which every copy drives four copies. The load is four times the capacitance of A, and each input edge is the output edge of the previous copy in the same direction. The input slews of the rising and the falling edge are found by fixed-point iteration from 100 ps until both move by less than 0.0001 ps. The FO4 delay is the mean of the delays of the two input edges. The energy per transition is the mean over the two output edges of the internal energy plus C V^2 / 2 of the load at the nominal voltage of the library, which is the energy drawn from the supply per transition. EDP is the product of the FO4 delay and this energy.

inv_4
-----

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     7.99          6.26          1.28   7.99          6.26          1.28
capacitance of A                   fF      9.46          9.60          0.99   9.30          9.40          0.99
cell_rise, 53.1 ps, 1.61 fF        ps      33.9          43.1          0.79   40.5          52.4          0.77
cell_rise, 53.1 ps, 16.8 fF        ps      62.3          77.1          0.81   73.7          98.9          0.74
cell_rise, 53.1 ps, 175 fF         ps      318           413           0.77   391           553           0.71
cell_rise, 282 ps, 1.61 fF         ps      63.5          101           0.63   73.7          130           0.57
cell_rise, 282 ps, 16.8 fF         ps      126           170           0.74   147           207           0.71
cell_rise, 282 ps, 175 fF          ps      408           519           0.79   486           667           0.73
cell_fall, 53.1 ps, 1.61 fF        ps      23.7          24.2          0.98   33.2          34.7          0.96
cell_fall, 53.1 ps, 16.8 fF        ps      43.8          44.9          0.97   56.1          59.0          0.95
cell_fall, 53.1 ps, 175 fF         ps      178           192           0.93   248           275           0.90
cell_fall, 282 ps, 1.61 fF         ps      31.3          32.5          0.96   63.2          67.5          0.94
cell_fall, 282 ps, 16.8 fF         ps      78.7          83.9          0.94   119           128           0.94
cell_fall, 282 ps, 175 fF          ps      264           280           0.94   345           374           0.92
rise_transition, 53.1 ps, 1.61 fF  ps      22.2          21.9          1.01   23.7          25.6          0.93
rise_transition, 53.1 ps, 16.8 fF  ps      52.1          64.7          0.80   63.3          86.8          0.73
rise_transition, 53.1 ps, 175 fF   ps      438           549           0.80   539           730           0.74
rise_transition, 282 ps, 1.61 fF   ps      53.7          57.5          0.93   63.1          65.5          0.96
rise_transition, 282 ps, 16.8 fF   ps      102           103           0.99   114           113           1.00
rise_transition, 282 ps, 175 fF    ps      439           549           0.80   539           730           0.74
fall_transition, 53.1 ps, 1.61 fF  ps      13.8          14.7          0.94   15.5          16.8          0.92
fall_transition, 53.1 ps, 16.8 fF  ps      28.5          30.6          0.93   36.4          40.8          0.89
fall_transition, 53.1 ps, 175 fF   ps      211           231           0.91   300           338           0.89
fall_transition, 282 ps, 1.61 fF   ps      39.9          42.8          0.93   45.1          49.1          0.92
fall_transition, 282 ps, 16.8 fF   ps      69.7          73.8          0.94   79.2          83.8          0.95
fall_transition, 282 ps, 175 fF    ps      225           241           0.93   303           338           0.89
rise energy, 53.1 ps, 1.61 fF      fJ      23.2          23.3          1.00   18.7          18.9          0.99
rise energy, 53.1 ps, 16.8 fF      fJ      24.0          24.6          0.97   19.6          20.1          0.98
rise energy, 53.1 ps, 175 fF       fJ      25.8          26.8          0.96   20.8          21.5          0.97
rise energy, 282 ps, 1.61 fF       fJ      28.2          24.0          1.17   20.3          18.7          1.09
rise energy, 282 ps, 16.8 fF       fJ      26.6          23.9          1.11   19.8          19.0          1.04
rise energy, 282 ps, 175 fF        fJ      25.5          25.5          1.00   20.3          20.7          0.98
fall energy, 53.1 ps, 1.61 fF      fJ      -8.24         -7.09         n/a    -6.09         -4.98         n/a
fall energy, 53.1 ps, 16.8 fF      fJ      -6.65         -5.28         n/a    -4.65         -3.50         n/a
fall energy, 53.1 ps, 175 fF       fJ      -6.46         -5.61         n/a    -4.60         -3.99         n/a
fall energy, 282 ps, 1.61 fF       fJ      -5.46         -7.18         n/a    -5.61         -5.74         n/a
fall energy, 282 ps, 16.8 fF       fJ      -7.03         -6.84         n/a    -5.65         -5.02         n/a
fall energy, 282 ps, 175 fF        fJ      -5.95         -4.87         n/a    -4.22         -3.33         n/a
leakage, !A                        nW      0.00788       0.0138        0.57   0.0230        0.0311        0.74
leakage, A                         nW      1.34          0.0238        56.32  6.28          0.0165        379.99
FO4 load                           fF      37.8          38.4          0.99   37.2          37.6          0.99
FO4 input slew, rise               ps      104           132           0.79   127           172           0.74
FO4 input slew, fall               ps      59.6          69.1          0.86   78.0          94.1          0.83
FO4 delay                          ps      88.5          111           0.80   118           156           0.75
FO4 energy per transition          fJ      70.3          72.0          0.98   55.1          56.2          0.98
FO4 EDP                            fJ ps   6220          7960          0.78   6480          8780          0.74
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, Y                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======

inv_8
-----

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     13.3          11.3          1.18   13.3          11.3          1.18
capacitance of A                   fF      19.0          19.2          0.99   18.6          18.7          0.99
cell_rise, 53.1 ps, 3.23 fF        ps      34.5          43.2          0.80   41.1          52.4          0.78
cell_rise, 53.1 ps, 33.6 fF        ps      63.1          77.4          0.82   74.6          99.1          0.75
cell_rise, 53.1 ps, 349 fF         ps      322           414           0.78   396           554           0.71
cell_rise, 282 ps, 3.23 fF         ps      64.7          102           0.63   74.8          130           0.57
cell_rise, 282 ps, 33.6 fF         ps      127           171           0.74   149           208           0.72
cell_rise, 282 ps, 349 fF          ps      411           519           0.79   489           667           0.73
cell_fall, 53.1 ps, 3.23 fF        ps      24.6          24.4          1.01   34.1          34.8          0.98
cell_fall, 53.1 ps, 33.6 fF        ps      45.0          45.4          0.99   57.5          59.4          0.97
cell_fall, 53.1 ps, 349 fF         ps      185           195           0.95   256           279           0.92
cell_fall, 282 ps, 3.23 fF         ps      33.1          34.0          0.98   65.0          68.9          0.94
cell_fall, 282 ps, 33.6 fF         ps      81.1          85.6          0.95   122           129           0.94
cell_fall, 282 ps, 349 fF          ps      271           283           0.96   353           378           0.93
rise_transition, 53.1 ps, 3.23 fF  ps      22.5          22.0          1.02   24.0          25.6          0.94
rise_transition, 53.1 ps, 33.6 fF  ps      52.6          65.2          0.81   64.1          87.6          0.73
rise_transition, 53.1 ps, 349 fF   ps      442           551           0.80   543           732           0.74
rise_transition, 282 ps, 3.23 fF   ps      54.4          58.3          0.93   63.7          66.4          0.96
rise_transition, 282 ps, 33.6 fF   ps      103           104           0.99   114           114           1.00
rise_transition, 282 ps, 349 fF    ps      442           551           0.80   543           732           0.74
fall_transition, 53.1 ps, 3.23 fF  ps      14.1          15.0          0.95   16.1          17.0          0.94
fall_transition, 53.1 ps, 33.6 fF  ps      29.7          31.0          0.96   37.7          41.3          0.91
fall_transition, 53.1 ps, 349 fF   ps      221           236           0.94   311           344           0.90
fall_transition, 282 ps, 3.23 fF   ps      41.0          44.4          0.92   46.2          50.9          0.91
fall_transition, 282 ps, 33.6 fF   ps      71.2          75.2          0.95   80.6          85.4          0.94
fall_transition, 282 ps, 349 fF    ps      234           246           0.95   312           345           0.91
rise energy, 53.1 ps, 3.23 fF      fJ      46.9          46.7          1.00   37.7          37.8          1.00
rise energy, 53.1 ps, 33.6 fF      fJ      48.6          49.4          0.98   39.7          40.4          0.98
rise energy, 53.1 ps, 349 fF       fJ      52.4          54.1          0.97   42.3          43.3          0.98
rise energy, 282 ps, 3.23 fF       fJ      56.8          48.3          1.18   40.9          37.5          1.09
rise energy, 282 ps, 33.6 fF       fJ      53.5          48.1          1.11   40.0          38.2          1.05
rise energy, 282 ps, 349 fF        fJ      51.6          51.3          1.01   41.2          41.6          0.99
fall energy, 53.1 ps, 3.23 fF      fJ      -16.5         -13.9         n/a    -12.2         -9.77         n/a
fall energy, 53.1 ps, 33.6 fF      fJ      -13.2         -10.2         n/a    -9.24         -6.73         n/a
fall energy, 53.1 ps, 349 fF       fJ      -12.3         -9.92         n/a    -8.67         -7.04         n/a
fall energy, 282 ps, 3.23 fF       fJ      -11.1         -13.9         n/a    -11.3         -11.2         n/a
fall energy, 282 ps, 33.6 fF       fJ      -14.1         -13.3         n/a    -11.3         -9.74         n/a
fall energy, 282 ps, 349 fF        fJ      -11.7         -9.10         n/a    -8.26         -6.21         n/a
leakage, !A                        nW      0.0158        0.0276        0.57   0.0461        0.0622        0.74
leakage, A                         nW      2.68          0.0476        56.33  12.6          0.0331        379.95
FO4 load                           fF      75.9          76.6          0.99   74.6          75.0          0.99
FO4 input slew, rise               ps      105           132           0.80   128           173           0.74
FO4 input slew, fall               ps      62.0          70.3          0.88   80.7          95.8          0.84
FO4 delay                          ps      91.0          111           0.82   120           157           0.77
FO4 energy per transition          fJ      141           144           0.98   111           112           0.99
FO4 EDP                            fJ ps   12900         16000         0.80   13300         17700         0.75
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, Y                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======

inv_16
------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     24.0          20.0          1.20   24.0          20.0          1.20
capacitance of A                   fF      38.1          38.0          1.00   37.5          37.1          1.01
cell_rise, 53.1 ps, 6.45 fF        ps      36.2          46.1          0.79   42.6          55.0          0.78
cell_rise, 53.1 ps, 67.1 fF        ps      65.5          82.0          0.80   76.9          103           0.75
cell_rise, 53.1 ps, 698 fF         ps      330           432           0.76   403           571           0.71
cell_rise, 282 ps, 6.45 fF         ps      67.8          106           0.64   77.4          133           0.58
cell_rise, 282 ps, 67.1 fF         ps      130           176           0.74   151           212           0.71
cell_rise, 282 ps, 698 fF          ps      418           537           0.78   496           684           0.73
cell_fall, 53.1 ps, 6.45 fF        ps      26.7          27.4          0.97   36.0          37.4          0.96
cell_fall, 53.1 ps, 67.1 fF        ps      47.5          48.8          0.97   60.0          62.7          0.96
cell_fall, 53.1 ps, 698 fF         ps      194           205           0.94   265           288           0.92
cell_fall, 282 ps, 6.45 fF         ps      36.9          37.2          0.99   68.4          71.0          0.96
cell_fall, 282 ps, 67.1 fF         ps      85.2          89.4          0.95   125           132           0.95
cell_fall, 282 ps, 698 fF          ps      279           293           0.95   362           388           0.93
rise_transition, 53.1 ps, 6.45 fF  ps      22.9          22.5          1.02   24.4          25.9          0.94
rise_transition, 53.1 ps, 67.1 fF  ps      54.6          69.7          0.78   66.4          92.0          0.72
rise_transition, 53.1 ps, 698 fF   ps      457           598           0.76   558           777           0.72
rise_transition, 282 ps, 6.45 fF   ps      56.0          59.6          0.94   65.2          67.9          0.96
rise_transition, 282 ps, 67.1 fF   ps      104           108           0.97   116           119           0.98
rise_transition, 282 ps, 698 fF    ps      457           598           0.77   558           777           0.72
fall_transition, 53.1 ps, 6.45 fF  ps      14.9          16.1          0.93   16.7          17.9          0.93
fall_transition, 53.1 ps, 67.1 fF  ps      32.0          34.7          0.92   40.4          45.0          0.90
fall_transition, 53.1 ps, 698 fF   ps      245           273           0.90   335           380           0.88
fall_transition, 282 ps, 6.45 fF   ps      43.0          47.0          0.91   48.3          53.3          0.91
fall_transition, 282 ps, 67.1 fF   ps      73.7          79.0          0.93   83.5          89.5          0.93
fall_transition, 282 ps, 698 fF    ps      257           283           0.91   336           382           0.88
rise energy, 53.1 ps, 6.45 fF      fJ      94.4          91.0          1.04   75.7          73.6          1.03
rise energy, 53.1 ps, 67.1 fF      fJ      97.7          96.4          1.01   79.7          78.7          1.01
rise energy, 53.1 ps, 698 fF       fJ      105           104           1.01   84.5          83.6          1.01
rise energy, 282 ps, 6.45 fF       fJ      115           94.9          1.21   82.8          73.5          1.13
rise energy, 282 ps, 67.1 fF       fJ      108           94.1          1.14   80.4          74.8          1.08
rise energy, 282 ps, 698 fF        fJ      104           100           1.04   82.7          81.0          1.02
fall energy, 53.1 ps, 6.45 fF      fJ      -33.3         -28.7         n/a    -24.8         -20.3         n/a
fall energy, 53.1 ps, 67.1 fF      fJ      -26.8         -21.8         n/a    -18.8         -14.5         n/a
fall energy, 53.1 ps, 698 fF       fJ      -23.4         -19.9         n/a    -16.5         -13.8         n/a
fall energy, 282 ps, 6.45 fF       fJ      -22.0         -27.7         n/a    -22.5         -22.7         n/a
fall energy, 282 ps, 67.1 fF       fJ      -28.3         -27.1         n/a    -22.7         -20.0         n/a
fall energy, 282 ps, 698 fF        fJ      -23.3         -19.8         n/a    -16.5         -13.4         n/a
leakage, !A                        nW      0.0315        0.0551        0.57   0.0921        0.124         0.74
leakage, A                         nW      5.36          0.0951        56.33  25.1          0.0661        379.93
FO4 load                           fF      152           152           1.00   150           149           1.01
FO4 input slew, rise               ps      110           142           0.77   133           181           0.73
FO4 input slew, fall               ps      68.1          79.8          0.85   87.2          105           0.83
FO4 delay                          ps      96.4          119           0.81   126           165           0.76
FO4 energy per transition          fJ      284           283           1.00   222           221           1.00
FO4 EDP                            fJ ps   27300         33800         0.81   28000         36500         0.77
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, Y                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======

clkinv_8
--------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     18.6          16.3          1.15   18.6          16.3          1.15
capacitance of A                   fF      23.5          22.1          1.06   23.2          21.7          1.07
cell_rise, 53.1 ps, 3.23 fF        ps      30.3          37.4          0.81   36.5          46.2          0.79
cell_rise, 53.1 ps, 33.6 fF        ps      52.6          62.1          0.85   61.2          77.7          0.79
cell_rise, 53.1 ps, 349 fF         ps      226           290           0.78   277           384           0.72
cell_rise, 282 ps, 3.23 fF         ps      51.0          87.1          0.59   60.2          113           0.53
cell_rise, 282 ps, 33.6 fF         ps      102           145           0.70   122           179           0.68
cell_rise, 282 ps, 349 fF          ps      316           396           0.80   371           498           0.74
cell_fall, 53.1 ps, 3.23 fF        ps      30.7          33.1          0.93   41.7          47.9          0.87
cell_fall, 53.1 ps, 33.6 fF        ps      52.2          59.3          0.88   69.1          87.0          0.79
cell_fall, 53.1 ps, 349 fF         ps      225           289           0.78   323           457           0.71
cell_fall, 282 ps, 3.23 fF         ps      49.5          56.2          0.88   85.2          106           0.81
cell_fall, 282 ps, 33.6 fF         ps      99.0          115           0.86   144           176           0.82
cell_fall, 282 ps, 349 fF          ps      312           376           0.83   420           558           0.75
rise_transition, 53.1 ps, 3.23 fF  ps      20.4          19.9          1.03   22.2          20.8          1.07
rise_transition, 53.1 ps, 33.6 fF  ps      39.7          46.6          0.85   46.8          61.8          0.76
rise_transition, 53.1 ps, 349 fF   ps      301           383           0.78   369           504           0.73
rise_transition, 282 ps, 3.23 fF   ps      53.7          54.3          0.99   61.3          61.5          1.00
rise_transition, 282 ps, 33.6 fF   ps      90.6          89.8          1.01   100           98.9          1.01
rise_transition, 282 ps, 349 fF    ps      308           383           0.80   371           504           0.74
fall_transition, 53.1 ps, 3.23 fF  ps      16.3          18.8          0.86   18.4          22.1          0.83
fall_transition, 53.1 ps, 33.6 fF  ps      35.2          44.3          0.79   48.8          70.6          0.69
fall_transition, 53.1 ps, 349 fF   ps      275           367           0.75   400           580           0.69
fall_transition, 282 ps, 3.23 fF   ps      44.7          51.5          0.87   51.2          61.7          0.83
fall_transition, 282 ps, 33.6 fF   ps      78.0          89.6          0.87   89.7          106           0.85
fall_transition, 282 ps, 349 fF    ps      281           368           0.76   400           580           0.69
rise energy, 53.1 ps, 3.23 fF      fJ      61.8          58.9          1.05   49.4          47.4          1.04
rise energy, 53.1 ps, 33.6 fF      fJ      63.8          61.7          1.03   51.7          49.9          1.04
rise energy, 53.1 ps, 349 fF       fJ      67.5          64.7          1.04   54.0          51.7          1.04
rise energy, 282 ps, 3.23 fF       fJ      72.8          60.4          1.21   52.8          46.7          1.13
rise energy, 282 ps, 33.6 fF       fJ      69.0          60.3          1.15   51.8          47.7          1.09
rise energy, 282 ps, 349 fF        fJ      67.1          63.5          1.06   53.2          50.7          1.05
fall energy, 53.1 ps, 3.23 fF      fJ      -24.8         -21.3         n/a    -18.4         -15.1         n/a
fall energy, 53.1 ps, 33.6 fF      fJ      -20.9         -16.8         n/a    -14.7         -11.2         n/a
fall energy, 53.1 ps, 349 fF       fJ      -18.5         -16.2         n/a    -13.1         -11.3         n/a
fall energy, 282 ps, 3.23 fF       fJ      -19.9         -21.8         n/a    -17.8         -17.2         n/a
fall energy, 282 ps, 33.6 fF       fJ      -22.5         -21.0         n/a    -17.7         -15.5         n/a
fall energy, 282 ps, 349 fF        fJ      -18.8         -15.5         n/a    -13.3         -10.5         n/a
leakage, !A                        nW      0.0209        0.0264        0.79   0.0470        0.0263        1.79
leakage, A                         nW      4.02          0.0714        56.33  18.8          0.0496        379.95
FO4 load                           fF      94.2          88.6          1.06   92.9          87.0          1.07
FO4 input slew, rise               ps      91.7          108           0.85   111           142           0.78
FO4 input slew, fall               ps      83.8          104           0.80   116           160           0.73
FO4 delay                          ps      98.8          123           0.80   135           185           0.73
FO4 energy per transition          fJ      175           166           1.06   138           130           1.06
FO4 EDP                            fJ ps   17300         20400         0.85   18500         24100         0.77
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, Y                   tracks  11            5             2.20   11            5             2.20
=================================  ======  ============  ============  =====  ============  ============  ======

buf_8
-----

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     21.3          15.0          1.42   21.3          15.0          1.42
capacitance of A                   fF      7.60          7.34          1.03   7.47          7.19          1.04
cell_rise, 53.1 ps, 3.23 fF        ps      75.4          85.4          0.88   99.9          120           0.84
cell_rise, 53.1 ps, 33.6 fF        ps      106           125           0.85   139           173           0.80
cell_rise, 53.1 ps, 349 fF         ps      366           469           0.78   462           636           0.73
cell_rise, 282 ps, 3.23 fF         ps      129           144           0.90   181           205           0.88
cell_rise, 282 ps, 33.6 fF         ps      162           184           0.88   221           259           0.86
cell_rise, 282 ps, 349 fF          ps      424           530           0.80   547           724           0.76
cell_fall, 53.1 ps, 3.23 fF        ps      97.5          120           0.82   126           164           0.76
cell_fall, 53.1 ps, 33.6 fF        ps      123           147           0.84   160           203           0.79
cell_fall, 53.1 ps, 349 fF         ps      273           310           0.88   370           438           0.84
cell_fall, 282 ps, 3.23 fF         ps      173           222           0.78   211           276           0.77
cell_fall, 282 ps, 33.6 fF         ps      201           250           0.80   247           314           0.79
cell_fall, 282 ps, 349 fF          ps      355           415           0.86   460           552           0.83
rise_transition, 53.1 ps, 3.23 fF  ps      20.3          25.0          0.81   27.1          35.4          0.76
rise_transition, 53.1 ps, 33.6 fF  ps      56.0          72.0          0.78   70.9          96.9          0.73
rise_transition, 53.1 ps, 349 fF   ps      444           574           0.77   546           756           0.72
rise_transition, 282 ps, 3.23 fF   ps      27.1          30.2          0.90   32.6          38.8          0.84
rise_transition, 282 ps, 33.6 fF   ps      59.7          74.6          0.80   73.9          98.4          0.75
rise_transition, 282 ps, 349 fF    ps      444           574           0.77   546           756           0.72
fall_transition, 53.1 ps, 3.23 fF  ps      20.0          25.1          0.80   26.7          34.3          0.78
fall_transition, 53.1 ps, 33.6 fF  ps      40.3          45.7          0.88   54.5          64.4          0.85
fall_transition, 53.1 ps, 349 fF   ps      228           252           0.90   319           363           0.88
fall_transition, 282 ps, 3.23 fF   ps      25.9          28.7          0.90   30.7          34.5          0.89
fall_transition, 282 ps, 33.6 fF   ps      45.5          48.1          0.95   57.7          64.6          0.89
fall_transition, 282 ps, 349 fF    ps      229           253           0.91   320           363           0.88
rise energy, 53.1 ps, 3.23 fF      fJ      41.1          42.3          0.97   33.9          34.7          0.98
rise energy, 53.1 ps, 33.6 fF      fJ      43.7          45.3          0.96   36.0          37.3          0.96
rise energy, 53.1 ps, 349 fF       fJ      46.5          46.9          0.99   36.9          38.5          0.96
rise energy, 282 ps, 3.23 fF       fJ      42.0          40.8          1.03   33.3          33.2          1.00
rise energy, 282 ps, 33.6 fF       fJ      42.5          42.5          1.00   34.3          34.9          0.98
rise energy, 282 ps, 349 fF        fJ      46.0          46.1          1.00   37.1          37.7          0.99
fall energy, 53.1 ps, 3.23 fF      fJ      64.5          65.9          0.98   50.9          52.2          0.98
fall energy, 53.1 ps, 33.6 fF      fJ      67.2          68.9          0.98   53.8          55.1          0.98
fall energy, 53.1 ps, 349 fF       fJ      74.2          71.0          1.05   57.4          57.3          1.00
fall energy, 282 ps, 3.23 fF       fJ      66.5          64.8          1.03   50.8          51.0          1.00
fall energy, 282 ps, 33.6 fF       fJ      67.3          66.9          1.01   52.3          53.1          0.99
fall energy, 282 ps, 349 fF        fJ      71.8          70.8          1.01   56.0          56.2          1.00
leakage, !A                        nW      2.69          0.0579        46.40  12.6          0.0577        217.88
leakage, A                         nW      1.19          0.0454        26.12  5.87          0.0768        76.39
FO4 load                           fF      30.4          29.4          1.03   29.9          28.8          1.04
FO4 input slew, rise               ps      52.3          65.5          0.80   65.6          87.2          0.75
FO4 input slew, fall               ps      38.2          42.9          0.89   51.3          59.7          0.86
FO4 delay                          ps      109           132           0.83   148           190           0.78
FO4 energy per transition          fJ      105           104           1.00   82.8          82.3          1.01
FO4 EDP                            fJ ps   11400         13700         0.83   12200         15600         0.78
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, X                   tracks  11            3             3.67   11            3             3.67
=================================  ======  ============  ============  =====  ============  ============  ======

clkbuf_16
---------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     32.0          25.0          1.28   32.0          25.0          1.28
capacitance of A                   fF      7.91          8.17          0.97   7.81          8.00          0.98
cell_rise, 53.1 ps, 6.45 fF        ps      107           114           0.94   147           173           0.85
cell_rise, 53.1 ps, 67.1 fF        ps      147           162           0.91   199           239           0.83
cell_rise, 53.1 ps, 698 fF         ps      418           543           0.77   536           748           0.72
cell_rise, 282 ps, 6.45 fF         ps      181           189           0.96   241           272           0.89
cell_rise, 282 ps, 67.1 fF         ps      223           238           0.94   293           338           0.87
cell_rise, 282 ps, 698 fF          ps      495           620           0.80   631           848           0.74
cell_fall, 53.1 ps, 6.45 fF        ps      120           144           0.84   156           202           0.77
cell_fall, 53.1 ps, 67.1 fF        ps      161           182           0.88   212           259           0.82
cell_fall, 53.1 ps, 698 fF         ps      429           428           1.00   600           646           0.93
cell_fall, 282 ps, 6.45 fF         ps      201           248           0.81   247           314           0.79
cell_fall, 282 ps, 67.1 fF         ps      243           287           0.85   302           371           0.81
cell_fall, 282 ps, 698 fF          ps      513           534           0.96   692           761           0.91
rise_transition, 53.1 ps, 6.45 fF  ps      28.7          32.2          0.89   39.5          47.8          0.83
rise_transition, 53.1 ps, 67.1 fF  ps      66.6          83.7          0.80   85.8          115           0.75
rise_transition, 53.1 ps, 698 fF   ps      461           636           0.72   564           828           0.68
rise_transition, 282 ps, 6.45 fF   ps      34.8          37.5          0.93   42.1          48.3          0.87
rise_transition, 282 ps, 67.1 fF   ps      70.4          86.3          0.82   87.0          115           0.76
rise_transition, 282 ps, 698 fF    ps      461           636           0.72   564           828           0.68
fall_transition, 53.1 ps, 6.45 fF  ps      27.5          33.6          0.82   37.3          48.7          0.77
fall_transition, 53.1 ps, 67.1 fF  ps      63.0          64.8          0.97   87.5          97.5          0.90
fall_transition, 53.1 ps, 698 fF   ps      422           396           1.07   608           612           0.99
fall_transition, 282 ps, 6.45 fF   ps      31.8          35.1          0.91   39.1          48.7          0.80
fall_transition, 282 ps, 67.1 fF   ps      66.0          65.6          1.01   88.5          97.7          0.91
fall_transition, 282 ps, 698 fF    ps      422           396           1.07   608           613           0.99
rise energy, 53.1 ps, 6.45 fF      fJ      76.7          78.0          0.98   61.9          63.3          0.98
rise energy, 53.1 ps, 67.1 fF      fJ      79.5          83.3          0.95   64.5          67.6          0.95
rise energy, 53.1 ps, 698 fF       fJ      81.9          87.5          0.94   66.4          70.0          0.95
rise energy, 282 ps, 6.45 fF       fJ      78.8          76.9          1.03   61.5          61.9          0.99
rise energy, 282 ps, 67.1 fF       fJ      78.2          79.7          0.98   62.7          64.9          0.97
rise energy, 282 ps, 698 fF        fJ      82.4          85.9          0.96   66.0          69.2          0.95
fall energy, 53.1 ps, 6.45 fF      fJ      90.6          99.6          0.91   71.8          78.3          0.92
fall energy, 53.1 ps, 67.1 fF      fJ      95.9          106           0.90   76.9          84.1          0.91
fall energy, 53.1 ps, 698 fF       fJ      104           112           0.93   82.6          89.7          0.92
fall energy, 282 ps, 6.45 fF       fJ      91.9          98.3          0.94   71.3          77.2          0.92
fall energy, 282 ps, 67.1 fF       fJ      94.0          103           0.92   74.5          81.8          0.91
fall energy, 282 ps, 698 fF        fJ      103           111           0.93   81.7          88.1          0.93
leakage, !A                        nW      5.37          0.108         49.54  25.1          0.0796        315.95
leakage, A                         nW      1.37          0.0765        17.88  6.34          0.0692        91.61
FO4 load                           fF      31.6          32.7          0.97   31.2          32.0          0.98
FO4 input slew, rise               ps      44.9          54.6          0.82   59.0          76.4          0.77
FO4 input slew, fall               ps      42.8          47.4          0.90   58.5          69.6          0.84
FO4 delay                          ps      129           148           0.87   178           225           0.79
FO4 energy per transition          fJ      137           145           0.95   108           114           0.95
FO4 EDP                            fJ ps   17600         21400         0.82   19400         25700         0.75
access tracks, A                   tracks  3             2             1.50   3             2             1.50
access tracks, X                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======
