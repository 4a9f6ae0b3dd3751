# Routing check case: two nets cut from the routed sequencer, as the detailed router left them
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN route_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 55430 55430 ) ;
COMPONENTS 5 ;
    - inj$_DFFE_PN0P_ sg13g2_dfrbpq_1 + PLACED ( 14400 30240 ) N ;
    - _30_ sg13g2_nor2_1 + PLACED ( 13920 15120 ) N ;
    - output5 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 47520 37800 ) N ;
    - done$_DFFE_PN0P_ sg13g2_dfrbpq_1 + PLACED ( 32160 37800 ) N ;
    - _39_ sg13g2_inv_1 + PLACED ( 45120 41580 ) FS ;
END COMPONENTS
NETS 2 ;
    - _00_ ( inj$_DFFE_PN0P_ D ) ( _30_ Y ) + USE SIGNAL
      + ROUTED Metal2 ( 14880 17220 ) ( * 31500 )
      NEW Metal1 ( 14880 17220 ) Via1_YY
      NEW Metal1 ( 14880 31500 ) Via1_YY ;
    - net5 ( output5 A ) ( done$_DFFE_PN0P_ Q ) ( _39_ A ) + USE SIGNAL
      + ROUTED Metal3 ( 44640 39900 ) ( 48000 * )
      NEW Metal2 ( 44640 43680 ) ( 45600 * )
      NEW Metal2 ( 44640 39900 ) ( * 43680 )
      NEW Metal1 ( 48000 39900 ) Via1_XY
      NEW Metal2 ( 48000 39900 ) Via2_YX
      NEW Metal1 ( 44640 39900 ) Via1_YY
      NEW Metal2 ( 44640 39900 ) Via2_YX
      NEW Metal1 ( 45600 43680 ) Via1_XY
      NEW Metal2 ( 48000 39900 ) RECT ( -100 -570 100 0 )
      NEW Metal2 ( 44640 39900 ) RECT ( -100 -570 100 0 )  ;
END NETS
END DESIGN
