VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row_slice ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3840 3330 ) ;
ROW ROW_0 cecasc 0 0 N DO 8 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - tap tap_1 + PLACED ( 0 0 ) N ;
    - split dcvs_spl_1 + PLACED ( 480 0 ) N ;
    - fill fill_1 + PLACED ( 3360 0 ) N ;
END COMPONENTS
END DESIGN
