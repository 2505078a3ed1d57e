VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tree128 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 22200 ) ;
ROW ROW_0 ixtrak_15t 0 5550 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - FILLER_0_12 ixtrak_15t__fill_8 + SOURCE DIST + PLACED ( 5760 5550 ) N ;
    - clk_decap0 ixtrak_15t__decap_8 + PLACED ( 1440 5550 ) N ;
    - TAP_TAPCELL_ROW_0_10 ixtrak_15t__tap_1 + SOURCE DIST + FIXED ( 5280 5550 ) N ;
END COMPONENTS
END DESIGN
