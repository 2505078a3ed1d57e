VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN inv_32_orientations ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 24420 ) ;
ROW ROW_0 ixtrak_15t 960 1110 N DO 21 BY 1 STEP 480 0 ;
ROW ROW_1 ixtrak_15t 960 6660 FS DO 21 BY 1 STEP 480 0 ;
ROW ROW_2 ixtrak_15t 960 12210 N DO 21 BY 1 STEP 480 0 ;
ROW ROW_3 ixtrak_15t 960 17760 FS DO 21 BY 1 STEP 480 0 ;
ROW ROW_4 ixtrak_15t_double 960 1110 N DO 21 BY 1 STEP 480 0 ;
ROW ROW_5 ixtrak_15t_double 960 12210 FS DO 21 BY 1 STEP 480 0 ;
TRACKS X 240 DO 25 STEP 480 LAYER li1 ;
TRACKS Y 185 DO 66 STEP 370 LAYER li1 ;
TRACKS X 240 DO 25 STEP 480 LAYER met1 ;
TRACKS Y 185 DO 66 STEP 370 LAYER met1 ;
TRACKS X 240 DO 25 STEP 480 LAYER met2 ;
TRACKS Y 185 DO 66 STEP 370 LAYER met2 ;
TRACKS X 340 DO 17 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 36 STEP 680 LAYER met3 ;
TRACKS X 460 DO 13 STEP 920 LAYER met4 ;
TRACKS Y 460 DO 27 STEP 920 LAYER met4 ;
TRACKS X 1700 DO 4 STEP 3400 LAYER met5 ;
TRACKS Y 1700 DO 7 STEP 3400 LAYER met5 ;
COMPONENTS 4 ;
    - inv_n ixtrak_15t__inv_32 + PLACED ( 960 1110 ) N ;
    - inv_fn ixtrak_15t__inv_32 + PLACED ( 5760 1110 ) FN ;
    - inv_fs ixtrak_15t__inv_32 + PLACED ( 960 12210 ) FS ;
    - inv_s ixtrak_15t__inv_32 + PLACED ( 5760 12210 ) S ;
END COMPONENTS
NETS 8 ;
    - a_n ( inv_n A ) + USE SIGNAL ;
    - y_n ( inv_n Y ) + USE SIGNAL ;
    - a_fn ( inv_fn A ) + USE SIGNAL ;
    - y_fn ( inv_fn Y ) + USE SIGNAL ;
    - a_fs ( inv_fs A ) + USE SIGNAL ;
    - y_fs ( inv_fs Y ) + USE SIGNAL ;
    - a_s ( inv_s A ) + USE SIGNAL ;
    - y_s ( inv_s Y ) + USE SIGNAL ;
END NETS
END DESIGN
