# A small routed DEF for the readback tests, written as a test case and not by the flow
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rb_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 8160 ) ;
ROW ROW_0 unithd 920 2720 N DO 16 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - u1 rb_inv + PLACED ( 1840 2720 ) N ;
    - u2 rb_inv + PLACED ( 4600 2720 ) N ;
    - u3 rb_tie + FIXED ( 6900 2720 ) N ;
END COMPONENTS
PINS 3 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -400 ) ( 70 400 )
        + PLACED ( 2070 400 ) N ;
    - out + NET out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 8800 4420 ) N ;
    - en + NET tie_hi + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 8800 6460 ) N ;
END PINS
NETS 4 ;
    - in ( PIN in ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 2070 400 ) ( * 3880 ) M1M2_PR
      NEW met1 ( 2070 3880 ) L1M1_PR ;
    - mid ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED met1 ( 2870 4280 ) ( 4830 * ) L1M1_PR ;
    - out ( u2 Y ) ( PIN out ) + USE SIGNAL
      + ROUTED met1 ( 5630 4280 ) ( 6210 * ) M1M2_PR
      NEW met2 ( 6210 4280 ) ( * 4420 ) M2M3_PR
      NEW met3 ( 6210 4420 ) ( 8800 * ) ;
    - tie_hi ( PIN en ) ( u3 HI ) + USE SIGNAL ;
END NETS
END DESIGN
