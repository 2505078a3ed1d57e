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
buf_8      1.42   0.83          0.78          1.00          1.00          0.83          0.78          3, 11           1, 3
clkbuf_16  1.28   0.87          0.79          0.94          0.94          0.82          0.75          3, 11           2, 6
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

buf_8
-----

=================================  ======  ============  ============  =====  ============  ============  ======
figure                             unit    tt_025C_1v80  tt_025C_1v80  ratio  ss_100C_1v60  ss_100C_1v60  ratio
                                           Ixtrak        kit                  Ixtrak        kit
=================================  ======  ============  ============  =====  ============  ============  ======
area                               um2     21.3          15.0          1.42   21.3          15.0          1.42
capacitance of A                   fF      7.60          7.34          1.03   7.47          7.19          1.04
cell_rise, 53.1 ps, 3.23 fF        ps      75.4          85.4          0.88   99.8          120           0.83
cell_rise, 53.1 ps, 33.6 fF        ps      106           125           0.85   139           173           0.80
cell_rise, 53.1 ps, 349 fF         ps      368           469           0.79   464           636           0.73
cell_rise, 282 ps, 3.23 fF         ps      129           144           0.90   180           205           0.88
cell_rise, 282 ps, 33.6 fF         ps      162           184           0.88   221           259           0.86
cell_rise, 282 ps, 349 fF          ps      425           530           0.80   548           724           0.76
cell_fall, 53.1 ps, 3.23 fF        ps      97.4          120           0.81   125           164           0.76
cell_fall, 53.1 ps, 33.6 fF        ps      123           147           0.84   160           203           0.79
cell_fall, 53.1 ps, 349 fF         ps      275           310           0.89   371           438           0.85
cell_fall, 282 ps, 3.23 fF         ps      172           222           0.78   211           276           0.76
cell_fall, 282 ps, 33.6 fF         ps      201           250           0.80   247           314           0.79
cell_fall, 282 ps, 349 fF          ps      357           415           0.86   461           552           0.84
rise_transition, 53.1 ps, 3.23 fF  ps      20.3          25.0          0.81   27.1          35.4          0.77
rise_transition, 53.1 ps, 33.6 fF  ps      56.6          72.0          0.79   71.4          96.9          0.74
rise_transition, 53.1 ps, 349 fF   ps      450           574           0.78   552           756           0.73
rise_transition, 282 ps, 3.23 fF   ps      27.2          30.2          0.90   32.7          38.8          0.84
rise_transition, 282 ps, 33.6 fF   ps      60.2          74.6          0.81   74.4          98.4          0.76
rise_transition, 282 ps, 349 fF    ps      450           574           0.78   552           756           0.73
fall_transition, 53.1 ps, 3.23 fF  ps      20.0          25.1          0.80   26.7          34.3          0.78
fall_transition, 53.1 ps, 33.6 fF  ps      40.7          45.7          0.89   54.9          64.4          0.85
fall_transition, 53.1 ps, 349 fF   ps      234           252           0.93   325           363           0.89
fall_transition, 282 ps, 3.23 fF   ps      25.9          28.7          0.90   30.7          34.5          0.89
fall_transition, 282 ps, 33.6 fF   ps      45.9          48.1          0.95   58.0          64.6          0.90
fall_transition, 282 ps, 349 fF    ps      235           253           0.93   325           363           0.90
rise energy, 53.1 ps, 3.23 fF      fJ      40.9          42.3          0.97   33.7          34.7          0.97
rise energy, 53.1 ps, 33.6 fF      fJ      43.5          45.3          0.96   35.9          37.3          0.96
rise energy, 53.1 ps, 349 fF       fJ      45.6          46.9          0.97   36.9          38.5          0.96
rise energy, 282 ps, 3.23 fF       fJ      41.8          40.8          1.03   33.1          33.2          1.00
rise energy, 282 ps, 33.6 fF       fJ      42.3          42.5          0.99   34.1          34.9          0.98
rise energy, 282 ps, 349 fF        fJ      45.6          46.1          0.99   36.8          37.7          0.98
fall energy, 53.1 ps, 3.23 fF      fJ      64.2          65.9          0.97   50.9          52.2          0.97
fall energy, 53.1 ps, 33.6 fF      fJ      67.1          68.9          0.97   53.3          55.1          0.97
fall energy, 53.1 ps, 349 fF       fJ      78.7          71.0          1.11   56.2          57.3          0.98
fall energy, 282 ps, 3.23 fF       fJ      66.4          64.8          1.02   50.7          51.0          0.99
fall energy, 282 ps, 33.6 fF       fJ      67.1          66.9          1.00   52.2          53.1          0.98
fall energy, 282 ps, 349 fF        fJ      71.5          70.8          1.01   55.8          56.2          0.99
leakage, !A                        nW      2.69          0.0579        46.40  12.6          0.0577        217.88
leakage, A                         nW      1.19          0.0454        26.12  5.87          0.0768        76.39
FO4 load                           fF      30.4          29.4          1.03   29.9          28.8          1.04
FO4 input slew, rise               ps      52.8          65.5          0.81   66.1          87.2          0.76
FO4 input slew, fall               ps      38.6          42.9          0.90   51.6          59.7          0.86
FO4 delay                          ps      109           132           0.83   148           190           0.78
FO4 energy per transition          fJ      104           104           1.00   82.6          82.3          1.00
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
cell_rise, 53.1 ps, 67.1 fF        ps      148           162           0.91   199           239           0.83
cell_rise, 53.1 ps, 698 fF         ps      426           543           0.78   543           748           0.73
cell_rise, 282 ps, 6.45 fF         ps      181           189           0.96   241           272           0.89
cell_rise, 282 ps, 67.1 fF         ps      223           238           0.94   294           338           0.87
cell_rise, 282 ps, 698 fF          ps      503           620           0.81   638           848           0.75
cell_fall, 53.1 ps, 6.45 fF        ps      120           144           0.84   156           202           0.77
cell_fall, 53.1 ps, 67.1 fF        ps      161           182           0.88   212           259           0.82
cell_fall, 53.1 ps, 698 fF         ps      436           428           1.02   606           646           0.94
cell_fall, 282 ps, 6.45 fF         ps      201           248           0.81   246           314           0.78
cell_fall, 282 ps, 67.1 fF         ps      244           287           0.85   302           371           0.81
cell_fall, 282 ps, 698 fF          ps      521           534           0.98   698           761           0.92
rise_transition, 53.1 ps, 6.45 fF  ps      28.6          32.2          0.89   39.2          47.8          0.82
rise_transition, 53.1 ps, 67.1 fF  ps      68.4          83.7          0.82   87.5          115           0.76
rise_transition, 53.1 ps, 698 fF   ps      486           636           0.76   588           828           0.71
rise_transition, 282 ps, 6.45 fF   ps      34.7          37.5          0.93   41.8          48.3          0.87
rise_transition, 282 ps, 67.1 fF   ps      72.1          86.3          0.84   88.7          115           0.77
rise_transition, 282 ps, 698 fF    ps      486           636           0.76   589           828           0.71
fall_transition, 53.1 ps, 6.45 fF  ps      27.7          33.6          0.82   37.4          48.7          0.77
fall_transition, 53.1 ps, 67.1 fF  ps      65.7          64.8          1.01   90.1          97.5          0.92
fall_transition, 53.1 ps, 698 fF   ps      458           396           1.16   640           612           1.05
fall_transition, 282 ps, 6.45 fF   ps      32.0          35.1          0.91   39.3          48.7          0.81
fall_transition, 282 ps, 67.1 fF   ps      68.8          65.6          1.05   91.1          97.7          0.93
fall_transition, 282 ps, 698 fF    ps      458           396           1.16   640           613           1.05
rise energy, 53.1 ps, 6.45 fF      fJ      75.8          78.0          0.97   61.2          63.3          0.97
rise energy, 53.1 ps, 67.1 fF      fJ      78.7          83.3          0.94   63.8          67.6          0.94
rise energy, 53.1 ps, 698 fF       fJ      80.6          87.5          0.92   65.1          70.0          0.93
rise energy, 282 ps, 6.45 fF       fJ      77.9          76.9          1.01   60.8          61.9          0.98
rise energy, 282 ps, 67.1 fF       fJ      77.3          79.7          0.97   62.0          64.9          0.95
rise energy, 282 ps, 698 fF        fJ      80.9          85.9          0.94   64.9          69.2          0.94
fall energy, 53.1 ps, 6.45 fF      fJ      89.8          99.6          0.90   71.2          78.3          0.91
fall energy, 53.1 ps, 67.1 fF      fJ      94.9          106           0.90   76.1          84.1          0.91
fall energy, 53.1 ps, 698 fF       fJ      102           112           0.91   80.8          89.7          0.90
fall energy, 282 ps, 6.45 fF       fJ      91.1          98.3          0.93   70.7          77.2          0.92
fall energy, 282 ps, 67.1 fF       fJ      93.2          103           0.91   73.8          81.8          0.90
fall energy, 282 ps, 698 fF        fJ      101           111           0.91   80.2          88.1          0.91
leakage, !A                        nW      5.37          0.108         49.54  25.1          0.0796        315.95
leakage, A                         nW      1.37          0.0765        17.88  6.34          0.0692        91.61
FO4 load                           fF      31.6          32.7          0.97   31.2          32.0          0.98
FO4 input slew, rise               ps      45.5          54.6          0.83   59.5          76.4          0.78
FO4 input slew, fall               ps      44.0          47.4          0.93   59.5          69.6          0.86
FO4 delay                          ps      129           148           0.87   179           225           0.79
FO4 energy per transition          fJ      136           145           0.94   108           114           0.94
FO4 EDP                            fJ ps   17600         21400         0.82   19300         25700         0.75
access tracks, A                   tracks  3             2             1.50   3             2             1.50
access tracks, X                   tracks  11            6             1.83   11            6             1.83
=================================  ======  ============  ============  =====  ============  ============  ======
