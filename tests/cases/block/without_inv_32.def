VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tree128 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 33300 ) ;
ROW ROW_0 ixtrak_15t 0 5550 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 ixtrak_15t 0 11100 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_2 ixtrak_15t 0 16650 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_3 ixtrak_15t 0 22200 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_4 ixtrak_15t_double 0 5550 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_5 ixtrak_15t_double 0 16650 FS DO 20 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
    - clk_leaf0 ixtrak_15t__inv_4 + PLACED ( 0 11100 ) FS ;
END COMPONENTS
END DESIGN
