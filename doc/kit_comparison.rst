Comparison with the kit
=======================

Both columns were characterised by ixtrak_char, the characteriser of this project, on netlists that ``signoff extract`` wrote with wiring resistance, so like is compared with like. The Ixtrak figures were read from build/lib/ixtrak_15t__tt_025C_1v80.lib and build/lib/ixtrak_15t__ss_100C_1v60.lib, the kit's figures from build/reference/lib/hd_reference__tt_025C_1v80.lib and build/reference/lib/hd_reference__ss_100C_1v60.lib, the access tracks from build/reports/pin_access.txt and build/reports/pin_access_hd.txt, and the counterpart of each cell in the kit from cells/ixtrak_15t.toml. Every ratio is Ixtrak over the kit, and it is given as n/a where either figure is zero or negative. This document is written by ``make kit-comparison`` (study/kit_comparison.py) and must not be edited.

Summary
-------

=========  =====  ============  ============  ============  ============  ============  ============  ==============  ==============
cell       area   delay ratio   delay ratio   energy ratio  energy ratio  EDP ratio     EDP ratio     tracks in, out  tracks in, out
           ratio  tt_025C_1v80  ss_100C_1v60  tt_025C_1v80  ss_100C_1v60  tt_025C_1v80  ss_100C_1v60  Ixtrak          kit
=========  =====  ============  ============  ============  ============  ============  ============  ==============  ==============
inv_4      1.28   0.81          0.75          0.98          0.98          0.79          0.74          3, 11           1, 6
inv_8      1.18   0.82          0.77          0.98          0.99          0.81          0.75          3, 11           1, 6
inv_16     1.20   0.81          0.76          1.00          1.00          0.82          0.77          3, 11           1, 6
inv_32     1.20   0.94          0.85          1.00          1.01          0.94          0.86          6, 22           1, 6
clkinv_8   1.15   0.81          0.73          1.06          1.06          0.85          0.77          3, 11           1, 5
buf_4      2.13   0.90          0.86          1.31          1.31          1.18          1.12          3, 11           1, 3
buf_8      1.24   0.83          0.78          1.00          1.01          0.84          0.79          3, 11           1, 3
buf_16     1.06   0.89          0.84          0.80          0.80          0.71          0.68          3, 11           1, 6
clkbuf_8   1.35   0.87          0.79          1.08          1.09          0.94          0.86          3, 11           2, 3
clkbuf_16  1.17   0.87          0.79          0.95          0.95          0.82          0.75          3, 11           2, 6
=========  =====  ============  ============  ============  ============  ============  ============  ==============  ==============

Delay, energy and EDP are the FO4 figures below, and the area ratio is taken at tt_025C_1v80. The tracks are the fewest distinct met1 tracks that reach the pin at its worst orientation in the pin-access report, for A and then the output, and they do not depend on the corner.

The kit side of inv_32 is two sky130_fd_sc_hd__inv_16 in parallel, as its section below explains.

Figures
-------

Timing and energy are read from the tables by bilinear interpolation at input slews of 53.1 and 282 ps and at the loads of points 1, 3 and 5 of the starting load index, counting from 0. The starting index is that of char/ixtrak_15t.toml, whose loads are the kit's loads per unit drive scaled by the drive of the cell. The characteriser can refine the index of each Ixtrak cell and corner with points in between, but the starting points stay in it, so these loads are points of the Ixtrak tables at every corner. Rise and fall energy are the internal energies of the Liberty tables, which exclude leakage and the C V^2 of the load, so the fall energy can be negative at small slews and then has no ratio. Leakage is given for each state of the input.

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
cell_rise, 53.1 ps, 16.8 fF        ps      62.3          77.2          0.81   73.7          98.9          0.74
cell_rise, 53.1 ps, 175 fF         ps      319           415           0.77   393           555           0.71
cell_rise, 282 ps, 1.61 fF         ps      63.5          101           0.63   73.7          130           0.57
cell_rise, 282 ps, 16.8 fF         ps      126           170           0.74   147           207           0.71
cell_rise, 282 ps, 175 fF          ps      408           519           0.79   486           667           0.73
cell_fall, 53.1 ps, 1.61 fF        ps      23.8          24.2          0.98   33.3          34.7          0.96
cell_fall, 53.1 ps, 16.8 fF        ps      43.8          44.9          0.97   56.1          59.1          0.95
cell_fall, 53.1 ps, 175 fF         ps      179           193           0.93   250           277           0.90
cell_fall, 282 ps, 1.61 fF         ps      31.2          32.5          0.96   63.1          67.4          0.94
cell_fall, 282 ps, 16.8 fF         ps      78.7          83.9          0.94   119           128           0.94
cell_fall, 282 ps, 175 fF          ps      264           280           0.94   346           374           0.92
rise_transition, 53.1 ps, 1.61 fF  ps      22.2          21.9          1.01   23.7          25.6          0.93
rise_transition, 53.1 ps, 16.8 fF  ps      51.9          64.6          0.80   63.4          86.8          0.73
rise_transition, 53.1 ps, 175 fF   ps      438           549           0.80   539           730           0.74
rise_transition, 282 ps, 1.61 fF   ps      53.6          57.5          0.93   63.1          65.7          0.96
rise_transition, 282 ps, 16.8 fF   ps      102           103           0.99   114           113           1.00
rise_transition, 282 ps, 175 fF    ps      439           549           0.80   539           730           0.74
fall_transition, 53.1 ps, 1.61 fF  ps      13.6          14.6          0.93   15.4          16.7          0.92
fall_transition, 53.1 ps, 16.8 fF  ps      28.4          30.2          0.94   36.1          40.5          0.89
fall_transition, 53.1 ps, 175 fF   ps      210           230           0.91   299           338           0.89
fall_transition, 282 ps, 1.61 fF   ps      39.8          42.8          0.93   45.1          49.1          0.92
fall_transition, 282 ps, 16.8 fF   ps      69.5          73.7          0.94   79.2          84.0          0.94
fall_transition, 282 ps, 175 fF    ps      224           241           0.93   302           338           0.89
rise energy, 53.1 ps, 1.61 fF      fJ      23.2          23.3          1.00   18.7          18.9          0.99
rise energy, 53.1 ps, 16.8 fF      fJ      24.0          24.6          0.98   19.6          20.0          0.98
rise energy, 53.1 ps, 175 fF       fJ      25.9          26.2          0.99   20.9          20.9          1.00
rise energy, 282 ps, 1.61 fF       fJ      28.2          24.0          1.17   20.3          18.7          1.09
rise energy, 282 ps, 16.8 fF       fJ      26.6          23.9          1.11   19.8          19.0          1.04
rise energy, 282 ps, 175 fF        fJ      25.5          25.5          1.00   20.3          20.7          0.98
fall energy, 53.1 ps, 1.61 fF      fJ      -8.25         -7.08         n/a    -6.09         -4.98         n/a
fall energy, 53.1 ps, 16.8 fF      fJ      -6.66         -5.22         n/a    -4.65         -3.47         n/a
fall energy, 53.1 ps, 175 fF       fJ      -5.06         -4.07         n/a    -3.42         -2.66         n/a
fall energy, 282 ps, 1.61 fF       fJ      -5.44         -7.17         n/a    -5.60         -5.72         n/a
fall energy, 282 ps, 16.8 fF       fJ      -7.02         -6.84         n/a    -5.63         -5.02         n/a
fall energy, 282 ps, 175 fF        fJ      -5.69         -4.54         n/a    -3.97         -3.07         n/a
leakage, !A                        nW      0.00788       0.0138        0.57   0.0230        0.0311        0.74
leakage, A                         nW      1.34          0.0238        56.31  6.28          0.0165        379.81
FO4 load                           fF      37.8          38.4          0.99   37.2          37.6          0.99
FO4 input slew, rise               ps      103           132           0.78   127           172           0.74
FO4 input slew, fall               ps      59.3          68.7          0.86   77.8          94.2          0.83
FO4 delay                          ps      89.1          111           0.81   118           156           0.75
FO4 energy per transition          fJ      70.4          72.0          0.98   55.1          56.3          0.98
FO4 EDP                            fJ ps   6280          7960          0.79   6490          8800          0.74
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
cell_rise, 53.1 ps, 3.23 fF        ps      34.5          43.2          0.80   41.0          52.4          0.78
cell_rise, 53.1 ps, 33.6 fF        ps      63.1          77.4          0.82   74.6          99.2          0.75
cell_rise, 53.1 ps, 349 fF         ps      323           415           0.78   397           556           0.71
cell_rise, 282 ps, 3.23 fF         ps      64.7          102           0.63   74.8          130           0.57
cell_rise, 282 ps, 33.6 fF         ps      127           171           0.74   149           208           0.72
cell_rise, 282 ps, 349 fF          ps      412           519           0.79   490           668           0.73
cell_fall, 53.1 ps, 3.23 fF        ps      24.7          24.4          1.01   34.1          34.8          0.98
cell_fall, 53.1 ps, 33.6 fF        ps      45.0          45.4          0.99   57.5          59.5          0.97
cell_fall, 53.1 ps, 349 fF         ps      185           196           0.95   257           280           0.92
cell_fall, 282 ps, 3.23 fF         ps      33.1          34.0          0.98   65.0          68.9          0.94
cell_fall, 282 ps, 33.6 fF         ps      81.1          85.6          0.95   122           129           0.94
cell_fall, 282 ps, 349 fF          ps      271           283           0.96   353           378           0.93
rise_transition, 53.1 ps, 3.23 fF  ps      22.4          21.9          1.02   23.9          25.6          0.93
rise_transition, 53.1 ps, 33.6 fF  ps      52.4          65.1          0.81   64.1          87.6          0.73
rise_transition, 53.1 ps, 349 fF   ps      442           552           0.80   543           733           0.74
rise_transition, 282 ps, 3.23 fF   ps      54.4          58.3          0.93   63.7          66.7          0.96
rise_transition, 282 ps, 33.6 fF   ps      103           104           0.99   114           114           1.00
rise_transition, 282 ps, 349 fF    ps      442           551           0.80   543           733           0.74
fall_transition, 53.1 ps, 3.23 fF  ps      14.0          14.8          0.94   15.9          16.9          0.94
fall_transition, 53.1 ps, 33.6 fF  ps      29.4          30.6          0.96   37.5          41.1          0.91
fall_transition, 53.1 ps, 349 fF   ps      220           235           0.93   310           344           0.90
fall_transition, 282 ps, 3.23 fF   ps      41.0          44.4          0.92   46.2          50.9          0.91
fall_transition, 282 ps, 33.6 fF   ps      71.1          75.0          0.95   80.6          85.3          0.95
fall_transition, 282 ps, 349 fF    ps      232           245           0.95   312           345           0.91
rise energy, 53.1 ps, 3.23 fF      fJ      46.9          46.7          1.00   37.7          37.8          1.00
rise energy, 53.1 ps, 33.6 fF      fJ      48.6          49.4          0.98   39.7          40.4          0.98
rise energy, 53.1 ps, 349 fF       fJ      52.5          53.9          0.98   42.3          43.2          0.98
rise energy, 282 ps, 3.23 fF       fJ      56.9          48.4          1.18   41.0          37.5          1.09
rise energy, 282 ps, 33.6 fF       fJ      53.5          48.1          1.11   40.0          38.2          1.05
rise energy, 282 ps, 349 fF        fJ      51.5          51.5          1.00   41.2          41.6          0.99
fall energy, 53.1 ps, 3.23 fF      fJ      -16.5         -13.9         n/a    -12.2         -9.75         n/a
fall energy, 53.1 ps, 33.6 fF      fJ      -13.2         -10.2         n/a    -9.26         -6.74         n/a
fall energy, 53.1 ps, 349 fF       fJ      -9.73         -6.97         n/a    -6.79         -4.56         n/a
fall energy, 282 ps, 3.23 fF       fJ      -11.1         -13.9         n/a    -11.3         -11.2         n/a
fall energy, 282 ps, 33.6 fF       fJ      -14.1         -13.3         n/a    -11.3         -9.76         n/a
fall energy, 282 ps, 349 fF        fJ      -11.2         -8.76         n/a    -7.90         -5.87         n/a
leakage, !A                        nW      0.0158        0.0276        0.57   0.0461        0.0622        0.74
leakage, A                         nW      2.68          0.0476        56.33  12.6          0.0331        379.96
FO4 load                           fF      75.9          76.6          0.99   74.6          75.0          0.99
FO4 input slew, rise               ps      105           132           0.79   128           173           0.74
FO4 input slew, fall               ps      61.6          70.0          0.88   80.6          95.7          0.84
FO4 delay                          ps      91.6          111           0.82   121           158           0.77
FO4 energy per transition          fJ      142           144           0.98   111           112           0.99
FO4 EDP                            fJ ps   13000         16100         0.81   13300         17700         0.75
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
cell_rise, 53.1 ps, 698 fF         ps      330           433           0.76   404           573           0.71
cell_rise, 282 ps, 6.45 fF         ps      67.8          106           0.64   77.4          133           0.58
cell_rise, 282 ps, 67.1 fF         ps      130           176           0.74   151           212           0.71
cell_rise, 282 ps, 698 fF          ps      419           538           0.78   497           685           0.73
cell_fall, 53.1 ps, 6.45 fF        ps      26.8          27.5          0.97   36.0          37.4          0.96
cell_fall, 53.1 ps, 67.1 fF        ps      47.5          48.7          0.97   60.0          62.7          0.96
cell_fall, 53.1 ps, 698 fF         ps      194           206           0.94   267           289           0.92
cell_fall, 282 ps, 6.45 fF         ps      36.9          37.2          0.99   68.4          71.0          0.96
cell_fall, 282 ps, 67.1 fF         ps      85.2          89.4          0.95   125           132           0.95
cell_fall, 282 ps, 698 fF          ps      279           293           0.95   362           388           0.93
rise_transition, 53.1 ps, 6.45 fF  ps      22.8          22.4          1.02   24.3          25.9          0.94
rise_transition, 53.1 ps, 67.1 fF  ps      54.5          69.7          0.78   66.4          92.1          0.72
rise_transition, 53.1 ps, 698 fF   ps      457           598           0.76   558           777           0.72
rise_transition, 282 ps, 6.45 fF   ps      55.9          59.6          0.94   65.2          68.0          0.96
rise_transition, 282 ps, 67.1 fF   ps      104           108           0.97   116           119           0.98
rise_transition, 282 ps, 698 fF    ps      457           598           0.77   558           777           0.72
fall_transition, 53.1 ps, 6.45 fF  ps      14.7          15.9          0.92   16.5          17.8          0.93
fall_transition, 53.1 ps, 67.1 fF  ps      31.8          34.6          0.92   40.2          44.9          0.90
fall_transition, 53.1 ps, 698 fF   ps      244           272           0.90   334           380           0.88
fall_transition, 282 ps, 6.45 fF   ps      43.0          47.0          0.91   48.2          53.3          0.91
fall_transition, 282 ps, 67.1 fF   ps      73.5          78.9          0.93   83.3          89.5          0.93
fall_transition, 282 ps, 698 fF    ps      256           282           0.90   336           381           0.88
rise energy, 53.1 ps, 6.45 fF      fJ      94.4          91.0          1.04   75.7          73.6          1.03
rise energy, 53.1 ps, 67.1 fF      fJ      97.6          96.4          1.01   79.7          78.8          1.01
rise energy, 53.1 ps, 698 fF       fJ      105           104           1.01   84.6          83.6          1.01
rise energy, 282 ps, 6.45 fF       fJ      115           94.9          1.21   82.8          73.5          1.13
rise energy, 282 ps, 67.1 fF       fJ      108           94.1          1.14   80.5          74.8          1.08
rise energy, 282 ps, 698 fF        fJ      103           99.9          1.04   82.6          81.0          1.02
fall energy, 53.1 ps, 6.45 fF      fJ      -33.3         -28.7         n/a    -24.8         -20.3         n/a
fall energy, 53.1 ps, 67.1 fF      fJ      -26.8         -21.8         n/a    -18.8         -14.5         n/a
fall energy, 53.1 ps, 698 fF       fJ      -20.0         -16.8         n/a    -13.7         -11.3         n/a
fall energy, 282 ps, 6.45 fF       fJ      -21.9         -27.7         n/a    -22.5         -22.7         n/a
fall energy, 282 ps, 67.1 fF       fJ      -28.2         -27.1         n/a    -22.7         -20.0         n/a
fall energy, 282 ps, 698 fF        fJ      -22.8         -19.3         n/a    -16.0         -12.9         n/a
leakage, !A                        nW      0.0315        0.0551        0.57   0.0921        0.124         0.74
leakage, A                         nW      5.36          0.0952        56.33  25.1          0.0661        379.96
FO4 load                           fF      152           152           1.00   150           149           1.01
FO4 input slew, rise               ps      109           142           0.77   133           182           0.73
FO4 input slew, fall               ps      67.7          79.6          0.85   87.1          105           0.83
FO4 delay                          ps      97.1          119           0.81   126           165           0.76
FO4 energy per transition          fJ      284           284           1.00   222           221           1.00
FO4 EDP                            fJ ps   27600         33800         0.82   28100         36600         0.77
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, Y                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======

inv_32
------

The kit side of inv_32 is two sky130_fd_sc_hd__inv_16 in parallel, with their inputs joined and their outputs joined. Its area, capacitance of A, energies and leakage are twice those of one sky130_fd_sc_hd__inv_16. Each copy drives half of the load, so the delays and transitions at a load are those of one copy at half of it, which is the point of the same index per unit of drive. In its FO4 chain every pair drives four pairs, so each copy drives four times its own capacitance of A, as one sky130_fd_sc_hd__inv_16 does in its own chain. The FO4 delay is therefore that of one sky130_fd_sc_hd__inv_16 and the FO4 energy twice its own. The access tracks of the kit side are those of one sky130_fd_sc_hd__inv_16 in the kit's block, where each copy has pins of its own.

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     48.0          40.0          1.20   48.0          40.0          1.20
capacitance of A                   fF      76.4          75.9          1.01   75.0          74.3          1.01
cell_rise, 53.1 ps, 12.9 fF        ps      45.0          46.1          0.98   50.9          55.0          0.93
cell_rise, 53.1 ps, 134 fF         ps      76.6          82.0          0.93   88.3          103           0.86
cell_rise, 53.1 ps, 1400 fF        ps      353           433           0.81   426           573           0.74
cell_rise, 282 ps, 12.9 fF         ps      78.4          106           0.74   87.8          133           0.66
cell_rise, 282 ps, 134 fF          ps      141           176           0.80   162           212           0.76
cell_rise, 282 ps, 1400 fF         ps      440           538           0.82   517           685           0.75
cell_fall, 53.1 ps, 12.9 fF        ps      35.4          27.5          1.29   44.6          37.4          1.19
cell_fall, 53.1 ps, 134 fF         ps      57.1          48.7          1.17   70.6          62.7          1.13
cell_fall, 53.1 ps, 1400 fF        ps      215           206           1.04   285           289           0.99
cell_fall, 282 ps, 12.9 fF         ps      48.1          37.2          1.29   79.0          71.0          1.11
cell_fall, 282 ps, 134 fF          ps      96.3          89.4          1.08   136           132           1.03
cell_fall, 282 ps, 1400 fF         ps      297           293           1.01   379           388           0.98
rise_transition, 53.1 ps, 12.9 fF  ps      23.0          22.4          1.02   25.5          25.9          0.99
rise_transition, 53.1 ps, 134 fF   ps      60.2          69.7          0.86   72.3          92.1          0.79
rise_transition, 53.1 ps, 1400 fF  ps      496           598           0.83   596           777           0.77
rise_transition, 282 ps, 12.9 fF   ps      57.8          59.6          0.97   66.7          68.0          0.98
rise_transition, 282 ps, 134 fF    ps      107           108           0.99   119           119           1.00
rise_transition, 282 ps, 1400 fF   ps      496           598           0.83   596           777           0.77
fall_transition, 53.1 ps, 12.9 fF  ps      15.9          15.9          1.00   17.4          17.8          0.98
fall_transition, 53.1 ps, 134 fF   ps      35.6          34.6          1.03   45.1          44.9          1.00
fall_transition, 53.1 ps, 1400 fF  ps      280           272           1.03   367           380           0.97
fall_transition, 282 ps, 12.9 fF   ps      44.3          47.0          0.94   49.3          53.3          0.92
fall_transition, 282 ps, 134 fF    ps      75.0          78.9          0.95   84.8          89.5          0.95
fall_transition, 282 ps, 1400 fF   ps      290           282           1.03   368           381           0.97
rise energy, 53.1 ps, 12.9 fF      fJ      190           182           1.05   152           147           1.03
rise energy, 53.1 ps, 134 fF       fJ      196           193           1.02   159           158           1.01
rise energy, 53.1 ps, 1400 fF      fJ      207           208           1.00   167           167           1.00
rise energy, 282 ps, 12.9 fF       fJ      231           190           1.22   166           147           1.13
rise energy, 282 ps, 134 fF        fJ      217           188           1.15   162           150           1.08
rise energy, 282 ps, 1400 fF       fJ      212           200           1.06   166           162           1.03
fall energy, 53.1 ps, 12.9 fF      fJ      -64.1         -57.5         n/a    -47.9         -40.7         n/a
fall energy, 53.1 ps, 134 fF       fJ      -53.2         -43.6         n/a    -37.4         -29.0         n/a
fall energy, 53.1 ps, 1400 fF      fJ      -42.4         -33.6         n/a    -29.1         -22.5         n/a
fall energy, 282 ps, 12.9 fF       fJ      -40.1         -55.3         n/a    -43.1         -45.4         n/a
fall energy, 282 ps, 134 fF        fJ      -53.6         -54.1         n/a    -43.7         -40.0         n/a
fall energy, 282 ps, 1400 fF       fJ      -43.7         -38.5         n/a    -31.5         -25.8         n/a
leakage, !A                        nW      0.0630        0.110         0.57   0.184         0.249         0.74
leakage, A                         nW      10.7          0.190         56.33  50.2          0.132         379.96
FO4 load                           fF      305           304           1.01   300           297           1.01
FO4 input slew, rise               ps      120           142           0.84   143           182           0.79
FO4 input slew, fall               ps      75.7          79.6          0.95   95.5          105           0.91
FO4 delay                          ps      112           119           0.94   141           165           0.85
FO4 energy per transition          fJ      569           567           1.00   445           443           1.01
FO4 EDP                            fJ ps   63900         67700         0.94   62800         73100         0.86
access tracks, A                   tracks  6             1             6.00   6             1             6.00
access tracks, Y                   tracks  22            6             3.67   22            6             3.67
=================================  ======  ============  ============  =====  ============  ============  ======

clkinv_8
--------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     18.6          16.3          1.15   18.6          16.3          1.15
capacitance of A                   fF      23.5          22.1          1.06   23.2          21.7          1.07
cell_rise, 53.1 ps, 3.23 fF        ps      30.4          37.4          0.81   36.5          46.2          0.79
cell_rise, 53.1 ps, 33.6 fF        ps      52.6          62.1          0.85   61.1          77.7          0.79
cell_rise, 53.1 ps, 349 fF         ps      227           291           0.78   278           386           0.72
cell_rise, 282 ps, 3.23 fF         ps      51.0          87.1          0.59   60.2          113           0.53
cell_rise, 282 ps, 33.6 fF         ps      102           145           0.70   122           179           0.68
cell_rise, 282 ps, 349 fF          ps      316           396           0.80   371           499           0.74
cell_fall, 53.1 ps, 3.23 fF        ps      30.7          33.2          0.93   41.7          47.8          0.87
cell_fall, 53.1 ps, 33.6 fF        ps      52.2          59.3          0.88   69.1          87.0          0.79
cell_fall, 53.1 ps, 349 fF         ps      226           290           0.78   324           459           0.71
cell_fall, 282 ps, 3.23 fF         ps      49.5          56.2          0.88   85.2          105           0.81
cell_fall, 282 ps, 33.6 fF         ps      99.1          115           0.86   144           176           0.82
cell_fall, 282 ps, 349 fF          ps      312           376           0.83   421           558           0.75
rise_transition, 53.1 ps, 3.23 fF  ps      20.4          19.8          1.03   22.2          20.8          1.07
rise_transition, 53.1 ps, 33.6 fF  ps      39.5          46.5          0.85   46.6          61.7          0.76
rise_transition, 53.1 ps, 349 fF   ps      301           383           0.78   369           504           0.73
rise_transition, 282 ps, 3.23 fF   ps      53.7          54.3          0.99   61.3          61.4          1.00
rise_transition, 282 ps, 33.6 fF   ps      90.4          89.7          1.01   100           98.8          1.01
rise_transition, 282 ps, 349 fF    ps      308           383           0.80   371           504           0.73
fall_transition, 53.1 ps, 3.23 fF  ps      16.1          18.6          0.86   18.2          22.0          0.83
fall_transition, 53.1 ps, 33.6 fF  ps      34.9          44.2          0.79   48.6          70.6          0.69
fall_transition, 53.1 ps, 349 fF   ps      275           367           0.75   400           580           0.69
fall_transition, 282 ps, 3.23 fF   ps      44.7          51.5          0.87   51.2          61.7          0.83
fall_transition, 282 ps, 33.6 fF   ps      78.0          89.5          0.87   89.7          106           0.85
fall_transition, 282 ps, 349 fF    ps      281           368           0.76   400           580           0.69
rise energy, 53.1 ps, 3.23 fF      fJ      61.8          58.9          1.05   49.5          47.4          1.04
rise energy, 53.1 ps, 33.6 fF      fJ      63.8          61.7          1.03   51.6          49.9          1.04
rise energy, 53.1 ps, 349 fF       fJ      67.5          65.2          1.04   54.1          51.5          1.05
rise energy, 282 ps, 3.23 fF       fJ      72.9          60.4          1.21   52.9          46.7          1.13
rise energy, 282 ps, 33.6 fF       fJ      69.0          60.3          1.15   51.8          47.7          1.09
rise energy, 282 ps, 349 fF        fJ      67.1          63.3          1.06   53.1          50.7          1.05
fall energy, 53.1 ps, 3.23 fF      fJ      -24.9         -21.3         n/a    -18.4         -15.1         n/a
fall energy, 53.1 ps, 33.6 fF      fJ      -20.9         -16.8         n/a    -14.8         -11.2         n/a
fall energy, 53.1 ps, 349 fF       fJ      -15.0         -12.4         n/a    -10.5         -7.64         n/a
fall energy, 282 ps, 3.23 fF       fJ      -19.8         -21.8         n/a    -17.8         -17.2         n/a
fall energy, 282 ps, 33.6 fF       fJ      -22.4         -21.0         n/a    -17.7         -15.5         n/a
fall energy, 282 ps, 349 fF        fJ      -18.2         -14.9         n/a    -12.8         -10.0         n/a
leakage, !A                        nW      0.0209        0.0264        0.79   0.0470        0.0263        1.79
leakage, A                         nW      4.02          0.0714        56.33  18.8          0.0496        379.95
FO4 load                           fF      94.2          88.6          1.06   92.9          87.0          1.07
FO4 input slew, rise               ps      91.1          108           0.84   111           142           0.78
FO4 input slew, fall               ps      83.2          104           0.80   116           160           0.72
FO4 delay                          ps      99.1          123           0.81   135           186           0.73
FO4 energy per transition          fJ      176           166           1.06   138           130           1.06
FO4 EDP                            fJ ps   17400         20500         0.85   18600         24200         0.77
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, Y                   tracks  11            5             2.20   11            5             2.20
=================================  ======  ============  ============  =====  ============  ============  ======

buf_4
-----

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     16.0          7.51          2.13   16.0          7.51          2.13
capacitance of A                   fF      4.41          2.58          1.71   4.33          2.53          1.71
cell_rise, 53.1 ps, 1.61 fF        ps      74.4          98.0          0.76   100           140           0.71
cell_rise, 53.1 ps, 16.8 fF        ps      105           137           0.77   139           194           0.72
cell_rise, 53.1 ps, 175 fF         ps      363           468           0.78   460           644           0.71
cell_rise, 282 ps, 1.61 fF         ps      128           166           0.77   181           232           0.78
cell_rise, 282 ps, 16.8 fF         ps      160           206           0.78   221           286           0.77
cell_rise, 282 ps, 175 fF          ps      419           538           0.78   543           737           0.74
cell_fall, 53.1 ps, 1.61 fF        ps      117           145           0.81   159           202           0.79
cell_fall, 53.1 ps, 16.8 fF        ps      146           176           0.83   198           246           0.81
cell_fall, 53.1 ps, 175 fF         ps      299           341           0.88   413           484           0.85
cell_fall, 282 ps, 1.61 fF         ps      203           250           0.81   253           314           0.80
cell_fall, 282 ps, 16.8 fF         ps      233           281           0.83   291           357           0.82
cell_fall, 282 ps, 175 fF          ps      388           446           0.87   507           596           0.85
rise_transition, 53.1 ps, 1.61 fF  ps      19.7          26.0          0.76   26.8          37.2          0.72
rise_transition, 53.1 ps, 16.8 fF  ps      55.1          69.5          0.79   70.0          95.1          0.74
rise_transition, 53.1 ps, 175 fF   ps      440           542           0.81   542           724           0.75
rise_transition, 282 ps, 1.61 fF   ps      26.4          31.1          0.85   32.2          39.6          0.81
rise_transition, 282 ps, 16.8 fF   ps      58.9          72.2          0.81   73.3          96.0          0.76
rise_transition, 282 ps, 175 fF    ps      440           543           0.81   542           725           0.75
fall_transition, 53.1 ps, 1.61 fF  ps      22.7          28.7          0.79   31.4          39.4          0.80
fall_transition, 53.1 ps, 16.8 fF  ps      43.9          49.6          0.89   60.4          69.7          0.87
fall_transition, 53.1 ps, 175 fF   ps      221           238           0.93   313           349           0.90
fall_transition, 282 ps, 1.61 fF   ps      26.6          29.8          0.89   32.6          39.4          0.83
fall_transition, 282 ps, 16.8 fF   ps      47.3          50.2          0.94   61.2          69.8          0.88
fall_transition, 282 ps, 175 fF    ps      222           238           0.93   313           349           0.90
rise energy, 53.1 ps, 1.61 fF      fJ      20.6          21.7          0.95   16.6          17.7          0.94
rise energy, 53.1 ps, 16.8 fF      fJ      21.9          22.8          0.96   17.8          18.7          0.95
rise energy, 53.1 ps, 175 fF       fJ      23.3          24.1          0.97   19.0          19.7          0.96
rise energy, 282 ps, 1.61 fF       fJ      20.8          21.2          0.98   16.5          17.2          0.96
rise energy, 282 ps, 16.8 fF       fJ      21.0          21.8          0.96   16.9          17.9          0.95
rise energy, 282 ps, 175 fF        fJ      22.8          23.3          0.98   18.4          19.1          0.96
fall energy, 53.1 ps, 1.61 fF      fJ      33.1          29.9          1.11   26.2          23.6          1.11
fall energy, 53.1 ps, 16.8 fF      fJ      34.2          31.1          1.10   27.3          24.7          1.10
fall energy, 53.1 ps, 175 fF       fJ      36.1          32.6          1.11   28.8          26.0          1.11
fall energy, 282 ps, 1.61 fF       fJ      33.7          29.5          1.14   25.9          23.2          1.12
fall energy, 282 ps, 16.8 fF       fJ      33.8          30.3          1.12   26.6          24.1          1.10
fall energy, 282 ps, 175 fF        fJ      35.9          32.1          1.12   28.3          25.5          1.11
leakage, !A                        nW      1.35          0.0272        49.45  6.30          0.0256        245.55
leakage, A                         nW      0.229         0.0197        11.59  1.89          0.0374        50.43
FO4 load                           fF      17.6          10.3          1.71   17.3          10.1          1.71
FO4 input slew, rise               ps      57.1          51.0          1.12   71.7          69.8          1.03
FO4 input slew, fall               ps      44.9          41.1          1.09   61.3          56.8          1.08
FO4 delay                          ps      126           140           0.90   175           204           0.86
FO4 energy per transition          fJ      56.6          43.2          1.31   44.7          34.2          1.31
FO4 EDP                            fJ ps   7110          6030          1.18   7810          6980          1.12
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, X                   tracks  11            3             3.67   11            3             3.67
=================================  ======  ============  ============  =====  ============  ============  ======

buf_8
-----

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     18.6          15.0          1.24   18.6          15.0          1.24
capacitance of A                   fF      7.67          7.34          1.04   7.55          7.19          1.05
cell_rise, 53.1 ps, 3.23 fF        ps      76.1          85.4          0.89   101           120           0.84
cell_rise, 53.1 ps, 33.6 fF        ps      107           125           0.86   140           173           0.81
cell_rise, 53.1 ps, 349 fF         ps      366           469           0.78   462           637           0.73
cell_rise, 282 ps, 3.23 fF         ps      130           144           0.90   181           204           0.88
cell_rise, 282 ps, 33.6 fF         ps      162           184           0.88   222           259           0.86
cell_rise, 282 ps, 349 fF          ps      422           530           0.80   545           723           0.75
cell_fall, 53.1 ps, 3.23 fF        ps      97.2          120           0.81   125           164           0.76
cell_fall, 53.1 ps, 33.6 fF        ps      123           147           0.83   159           203           0.79
cell_fall, 53.1 ps, 349 fF         ps      274           312           0.88   371           440           0.84
cell_fall, 282 ps, 3.23 fF         ps      172           222           0.78   210           276           0.76
cell_fall, 282 ps, 33.6 fF         ps      200           250           0.80   246           314           0.78
cell_fall, 282 ps, 349 fF          ps      354           415           0.85   459           552           0.83
rise_transition, 53.1 ps, 3.23 fF  ps      20.5          25.0          0.82   27.4          35.4          0.77
rise_transition, 53.1 ps, 33.6 fF  ps      56.2          71.9          0.78   71.0          96.9          0.73
rise_transition, 53.1 ps, 349 fF   ps      442           575           0.77   544           756           0.72
rise_transition, 282 ps, 3.23 fF   ps      26.9          30.1          0.90   32.6          38.6          0.84
rise_transition, 282 ps, 33.6 fF   ps      59.7          74.5          0.80   73.9          98.4          0.75
rise_transition, 282 ps, 349 fF    ps      442           575           0.77   544           757           0.72
fall_transition, 53.1 ps, 3.23 fF  ps      19.9          25.0          0.80   26.7          34.2          0.78
fall_transition, 53.1 ps, 33.6 fF  ps      40.2          45.5          0.88   54.4          64.2          0.85
fall_transition, 53.1 ps, 349 fF   ps      227           252           0.90   319           363           0.88
fall_transition, 282 ps, 3.23 fF   ps      25.7          28.7          0.90   30.6          34.4          0.89
fall_transition, 282 ps, 33.6 fF   ps      45.3          47.7          0.95   57.5          64.5          0.89
fall_transition, 282 ps, 349 fF    ps      227           252           0.90   319           363           0.88
rise energy, 53.1 ps, 3.23 fF      fJ      40.9          42.3          0.97   33.4          34.7          0.96
rise energy, 53.1 ps, 33.6 fF      fJ      43.3          45.3          0.96   36.0          37.4          0.96
rise energy, 53.1 ps, 349 fF       fJ      46.2          48.5          0.95   38.0          39.5          0.96
rise energy, 282 ps, 3.23 fF       fJ      41.8          40.8          1.02   33.1          33.2          1.00
rise energy, 282 ps, 33.6 fF       fJ      42.1          42.5          0.99   34.1          34.9          0.98
rise energy, 282 ps, 349 fF        fJ      45.1          46.6          0.97   36.7          37.8          0.97
fall energy, 53.1 ps, 3.23 fF      fJ      64.1          65.9          0.97   50.8          52.2          0.97
fall energy, 53.1 ps, 33.6 fF      fJ      66.7          69.1          0.97   53.3          55.1          0.97
fall energy, 53.1 ps, 349 fF       fJ      69.4          71.9          0.96   55.7          57.4          0.97
fall energy, 282 ps, 3.23 fF       fJ      66.3          64.9          1.02   50.7          51.0          0.99
fall energy, 282 ps, 33.6 fF       fJ      67.0          66.9          1.00   52.1          53.1          0.98
fall energy, 282 ps, 349 fF        fJ      70.8          70.7          1.00   55.5          56.1          0.99
leakage, !A                        nW      2.69          0.0579        46.41  12.6          0.0577        217.89
leakage, A                         nW      1.19          0.0454        26.12  5.87          0.0768        76.39
FO4 load                           fF      30.7          29.4          1.04   30.2          28.8          1.05
FO4 input slew, rise               ps      52.8          65.5          0.81   66.2          87.2          0.76
FO4 input slew, fall               ps      38.4          42.8          0.90   51.5          59.6          0.86
FO4 delay                          ps      110           132           0.83   148           190           0.78
FO4 energy per transition          fJ      105           104           1.00   83.0          82.3          1.01
FO4 EDP                            fJ ps   11500         13700         0.84   12300         15600         0.79
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, X                   tracks  11            3             3.67   11            3             3.67
=================================  ======  ============  ============  =====  ============  ============  ======

buf_16
------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     29.3          27.5          1.06   29.3          27.5          1.06
capacitance of A                   fF      9.62          14.4          0.67   9.46          14.1          0.67
cell_rise, 53.1 ps, 6.45 fF        ps      89.4          86.3          1.04   118           119           0.99
cell_rise, 53.1 ps, 67.1 fF        ps      124           127           0.97   162           175           0.93
cell_rise, 53.1 ps, 698 fF         ps      390           485           0.81   492           650           0.76
cell_rise, 282 ps, 6.45 fF         ps      151           144           1.05   204           204           1.00
cell_rise, 282 ps, 67.1 fF         ps      187           186           1.01   249           260           0.96
cell_rise, 282 ps, 698 fF          ps      454           545           0.83   579           737           0.79
cell_fall, 53.1 ps, 6.45 fF        ps      121           119           1.01   156           163           0.96
cell_fall, 53.1 ps, 67.1 fF        ps      151           149           1.02   196           203           0.97
cell_fall, 53.1 ps, 698 fF         ps      316           324           0.98   423           449           0.94
cell_fall, 282 ps, 6.45 fF         ps      205           221           0.93   249           275           0.91
cell_fall, 282 ps, 67.1 fF         ps      236           251           0.94   288           314           0.92
cell_fall, 282 ps, 698 fF          ps      403           427           0.94   516           562           0.92
rise_transition, 53.1 ps, 6.45 fF  ps      25.0          26.1          0.96   33.1          36.6          0.90
rise_transition, 53.1 ps, 67.1 fF  ps      62.2          76.4          0.81   78.4          102           0.77
rise_transition, 53.1 ps, 698 fF   ps      458           620           0.74   561           801           0.70
rise_transition, 282 ps, 6.45 fF   ps      31.2          31.6          0.99   37.7          40.5          0.93
rise_transition, 282 ps, 67.1 fF   ps      65.9          79.6          0.83   80.7          104           0.77
rise_transition, 282 ps, 698 fF    ps      458           620           0.74   561           800           0.70
fall_transition, 53.1 ps, 6.45 fF  ps      26.7          27.4          0.97   35.3          37.2          0.95
fall_transition, 53.1 ps, 67.1 fF  ps      49.7          51.2          0.97   66.1          70.3          0.94
fall_transition, 53.1 ps, 698 fF   ps      256           305           0.84   348           414           0.84
fall_transition, 282 ps, 6.45 fF   ps      31.1          31.6          0.99   36.9          37.5          0.98
fall_transition, 282 ps, 67.1 fF   ps      53.1          53.8          0.99   67.0          70.7          0.95
fall_transition, 282 ps, 698 fF    ps      256           306           0.84   348           415           0.84
rise energy, 53.1 ps, 6.45 fF      fJ      87.0          84.9          1.03   70.9          69.5          1.02
rise energy, 53.1 ps, 67.1 fF      fJ      90.8          91.8          0.99   74.5          75.5          0.99
rise energy, 53.1 ps, 698 fF       fJ      96.9          97.7          0.99   79.1          79.4          1.00
rise energy, 282 ps, 6.45 fF       fJ      90.1          82.2          1.10   71.0          66.6          1.07
rise energy, 282 ps, 67.1 fF       fJ      89.7          85.9          1.04   72.3          70.4          1.03
rise energy, 282 ps, 698 fF        fJ      95.1          93.9          1.01   77.3          76.5          1.01
fall energy, 53.1 ps, 6.45 fF      fJ      117           132           0.88   91.0          104           0.87
fall energy, 53.1 ps, 67.1 fF      fJ      119           138           0.86   94.8          110           0.86
fall energy, 53.1 ps, 698 fF       fJ      126           145           0.87   101           115           0.88
fall energy, 282 ps, 6.45 fF       fJ      120           130           0.92   90.9          102           0.89
fall energy, 282 ps, 67.1 fF       fJ      119           134           0.89   92.9          107           0.87
fall energy, 282 ps, 698 fF        fJ      127           142           0.89   99.6          113           0.88
leakage, !A                        nW      5.37          0.116         46.35  25.1          0.113         222.99
leakage, A                         nW      1.37          0.0908        15.11  6.37          0.149         42.72
FO4 load                           fF      38.5          57.6          0.67   37.8          56.3          0.67
FO4 input slew, rise               ps      44.8          68.6          0.65   56.7          90.5          0.63
FO4 input slew, fall               ps      39.2          47.5          0.83   51.8          64.5          0.80
FO4 delay                          ps      119           134           0.89   161           191           0.84
FO4 energy per transition          fJ      166           207           0.80   131           163           0.80
FO4 EDP                            fJ ps   19800         27800         0.71   21100         31300         0.68
access tracks, A                   tracks  3             1             3.00   3             1             3.00
access tracks, X                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======

clkbuf_8
--------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     18.6          13.8          1.35   18.6          13.8          1.35
capacitance of A                   fF      5.48          4.25          1.29   5.41          4.16          1.30
cell_rise, 53.1 ps, 3.23 fF        ps      89.7          112           0.80   123           171           0.72
cell_rise, 53.1 ps, 33.6 fF        ps      125           157           0.79   169           235           0.72
cell_rise, 53.1 ps, 349 fF         ps      387           526           0.73   495           731           0.68
cell_rise, 282 ps, 3.23 fF         ps      155           186           0.83   213           270           0.79
cell_rise, 282 ps, 33.6 fF         ps      193           233           0.83   260           333           0.78
cell_rise, 282 ps, 349 fF          ps      456           602           0.76   587           829           0.71
cell_fall, 53.1 ps, 3.23 fF        ps      118           140           0.84   155           198           0.78
cell_fall, 53.1 ps, 33.6 fF        ps      157           177           0.88   209           254           0.82
cell_fall, 53.1 ps, 349 fF         ps      416           416           1.00   584           634           0.92
cell_fall, 282 ps, 3.23 fF         ps      197           245           0.81   243           311           0.78
cell_fall, 282 ps, 33.6 fF         ps      238           282           0.85   297           366           0.81
cell_fall, 282 ps, 349 fF          ps      498           520           0.96   674           746           0.90
rise_transition, 53.1 ps, 3.23 fF  ps      23.2          30.8          0.75   31.9          45.5          0.70
rise_transition, 53.1 ps, 33.6 fF  ps      59.1          79.3          0.75   76.2          109           0.70
rise_transition, 53.1 ps, 349 fF   ps      443           602           0.74   545           794           0.69
rise_transition, 282 ps, 3.23 fF   ps      30.3          35.7          0.85   36.6          46.1          0.80
rise_transition, 282 ps, 33.6 fF   ps      63.5          81.6          0.78   78.6          109           0.72
rise_transition, 282 ps, 349 fF    ps      443           602           0.73   546           794           0.69
fall_transition, 53.1 ps, 3.23 fF  ps      25.6          30.6          0.84   35.0          44.4          0.79
fall_transition, 53.1 ps, 33.6 fF  ps      59.6          59.7          1.00   83.3          91.0          0.91
fall_transition, 53.1 ps, 349 fF   ps      397           360           1.10   577           577           1.00
fall_transition, 282 ps, 3.23 fF   ps      29.9          32.1          0.93   37.2          44.5          0.84
fall_transition, 282 ps, 33.6 fF   ps      63.0          60.4          1.04   84.5          91.2          0.93
fall_transition, 282 ps, 349 fF    ps      397           360           1.10   577           577           1.00
rise energy, 53.1 ps, 3.23 fF      fJ      37.0          39.2          0.94   30.1          31.8          0.95
rise energy, 53.1 ps, 33.6 fF      fJ      38.7          41.6          0.93   31.6          33.7          0.94
rise energy, 53.1 ps, 349 fF       fJ      40.3          44.3          0.91   32.8          35.6          0.92
rise energy, 282 ps, 3.23 fF       fJ      37.8          38.5          0.98   29.7          31.0          0.96
rise energy, 282 ps, 33.6 fF       fJ      37.8          39.8          0.95   30.4          32.4          0.94
rise energy, 282 ps, 349 fF        fJ      39.7          42.8          0.93   32.0          34.6          0.92
fall energy, 53.1 ps, 3.23 fF      fJ      48.6          50.0          0.97   38.7          39.5          0.98
fall energy, 53.1 ps, 33.6 fF      fJ      51.1          53.1          0.96   41.0          42.2          0.97
fall energy, 53.1 ps, 349 fF       fJ      54.4          56.7          0.96   43.7          44.8          0.98
fall energy, 282 ps, 3.23 fF       fJ      49.3          49.2          1.00   38.4          38.8          0.99
fall energy, 282 ps, 33.6 fF       fJ      50.4          51.3          0.98   39.8          41.0          0.97
fall energy, 282 ps, 349 fF        fJ      54.2          55.6          0.97   42.8          44.1          0.97
leakage, !A                        nW      2.69          0.0542        49.61  12.6          0.0398        316.20
leakage, A                         nW      1.03          0.0383        26.91  5.68          0.0346        164.02
FO4 load                           fF      21.9          17.0          1.29   21.6          16.7          1.30
FO4 input slew, rise               ps      45.5          53.0          0.86   59.1          73.9          0.80
FO4 input slew, fall               ps      47.0          44.1          1.07   64.9          65.5          0.99
FO4 delay                          ps      125           144           0.87   174           221           0.79
FO4 energy per transition          fJ      79.7          73.6          1.08   63.3          58.1          1.09
FO4 EDP                            fJ ps   9990          10600         0.94   11000         12800         0.86
access tracks, A                   tracks  3             2             1.50   3             2             1.50
access tracks, X                   tracks  11            3             3.67   11            3             3.67
=================================  ======  ============  ============  =====  ============  ============  ======

clkbuf_16
---------

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     29.3          25.0          1.17   29.3          25.0          1.17
capacitance of A                   fF      8.01          8.17          0.98   7.91          8.00          0.99
cell_rise, 53.1 ps, 6.45 fF        ps      107           114           0.94   147           173           0.85
cell_rise, 53.1 ps, 67.1 fF        ps      147           162           0.91   199           239           0.83
cell_rise, 53.1 ps, 698 fF         ps      417           544           0.77   535           749           0.71
cell_rise, 282 ps, 6.45 fF         ps      181           189           0.96   241           272           0.89
cell_rise, 282 ps, 67.1 fF         ps      222           238           0.94   293           338           0.87
cell_rise, 282 ps, 698 fF          ps      493           620           0.80   630           848           0.74
cell_fall, 53.1 ps, 6.45 fF        ps      119           144           0.83   155           202           0.77
cell_fall, 53.1 ps, 67.1 fF        ps      159           182           0.87   210           259           0.81
cell_fall, 53.1 ps, 698 fF         ps      427           429           1.00   599           648           0.92
cell_fall, 282 ps, 6.45 fF         ps      199           248           0.80   245           314           0.78
cell_fall, 282 ps, 67.1 fF         ps      241           287           0.84   300           371           0.81
cell_fall, 282 ps, 698 fF          ps      511           534           0.96   690           761           0.91
rise_transition, 53.1 ps, 6.45 fF  ps      28.6          32.1          0.89   39.3          47.8          0.82
rise_transition, 53.1 ps, 67.1 fF  ps      66.5          83.7          0.79   85.7          115           0.75
rise_transition, 53.1 ps, 698 fF   ps      459           637           0.72   562           829           0.68
rise_transition, 282 ps, 6.45 fF   ps      34.6          37.4          0.93   41.9          48.3          0.87
rise_transition, 282 ps, 67.1 fF   ps      70.2          86.2          0.81   86.8          115           0.75
rise_transition, 282 ps, 698 fF    ps      458           637           0.72   562           829           0.68
fall_transition, 53.1 ps, 6.45 fF  ps      27.1          33.6          0.81   36.8          48.6          0.76
fall_transition, 53.1 ps, 67.1 fF  ps      62.6          64.6          0.97   87.0          97.5          0.89
fall_transition, 53.1 ps, 698 fF   ps      421           395           1.07   607           612           0.99
fall_transition, 282 ps, 6.45 fF   ps      31.4          35.1          0.90   38.8          48.6          0.80
fall_transition, 282 ps, 67.1 fF   ps      65.7          65.4          1.00   88.1          97.7          0.90
fall_transition, 282 ps, 698 fF    ps      422           396           1.07   607           612           0.99
rise energy, 53.1 ps, 6.45 fF      fJ      76.4          78.1          0.98   61.7          63.3          0.97
rise energy, 53.1 ps, 67.1 fF      fJ      79.0          83.3          0.95   64.2          67.6          0.95
rise energy, 53.1 ps, 698 fF       fJ      82.9          88.8          0.93   67.2          71.3          0.94
rise energy, 282 ps, 6.45 fF       fJ      78.5          76.9          1.02   61.3          61.9          0.99
rise energy, 282 ps, 67.1 fF       fJ      77.8          79.7          0.98   62.4          64.9          0.96
rise energy, 282 ps, 698 fF        fJ      81.5          86.2          0.94   65.7          69.5          0.95
fall energy, 53.1 ps, 6.45 fF      fJ      90.5          99.6          0.91   71.8          78.3          0.92
fall energy, 53.1 ps, 67.1 fF      fJ      95.6          106           0.90   76.6          84.0          0.91
fall energy, 53.1 ps, 698 fF       fJ      102           113           0.91   82.4          89.6          0.92
fall energy, 282 ps, 6.45 fF       fJ      91.8          98.3          0.93   71.3          77.2          0.92
fall energy, 282 ps, 67.1 fF       fJ      93.9          103           0.92   74.4          81.7          0.91
fall energy, 282 ps, 698 fF        fJ      102           111           0.92   80.9          88.4          0.92
leakage, !A                        nW      5.37          0.108         49.54  25.1          0.0796        315.92
leakage, A                         nW      1.37          0.0765        17.88  6.34          0.0692        91.61
FO4 load                           fF      32.1          32.7          0.98   31.6          32.0          0.99
FO4 input slew, rise               ps      45.1          54.5          0.83   59.2          76.4          0.78
FO4 input slew, fall               ps      42.7          47.3          0.90   58.3          69.6          0.84
FO4 delay                          ps      128           148           0.87   178           225           0.79
FO4 energy per transition          fJ      137           145           0.95   109           114           0.95
FO4 EDP                            fJ ps   17600         21400         0.82   19400         25700         0.75
access tracks, A                   tracks  3             2             1.50   3             2             1.50
access tracks, X                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======

decap_8
-------

ixtrak_15t__decap_8 and sky130_fd_sc_hd__decap_8 were measured by the same lines (benches/decap_measure.sp, in benches/decap_8.sp and benches/decap_8_kit.sp), which ``signoff sim`` runs on the netlist that ``signoff extract`` writes for each cell, and the figures were read from build/reports/decap_bench.txt. An ac analysis gives the capacitance between VPWR and VGND and an operating point the current drawn from VPWR. The capacitance per area is the capacitance at 10 MHz over the area of the cell, and its ratio is 1.41 at tt_025C_1v80 and 1.41 at ss_100C_1v60. A current below ngspice's current tolerance (1 pA) shows only that no device conducts between the rails, and where both are below it no ratio is given.

=====================  ======  ============  ============  =====  ============  ============  =====
figure                 unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                               Ixtrak        kit                  Ixtrak        kit
=====================  ======  ============  ============  =====  ============  ============  =====
area                   um2     21.3          10.0          2.13   21.3          10.0          2.13
capacitance at 10 MHz  fF      105           34.8          3.00   103           34.2          3.01
capacitance at 1 GHz   fF      102           34.7          2.94   100           34.2          2.94
capacitance per area   fF/um2  4.91          3.48          1.41   4.83          3.42          1.41
current from VPWR      nA      3.57e-06      1.12e-07      none   3.83e-07      2.14e-07      none
=====================  ======  ============  ============  =====  ============  ============  =====
