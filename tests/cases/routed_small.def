VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 9 ;
    - ANTENNA_1 sg13g2_antennanp + PLACED ( 4800 7560 ) N ;
    - DECAP_1 sg13g2_decap_4 + SOURCE DIST + PLACED ( 8640 7560 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 1920 7560 ) N ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 12480 7560 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 19200 7560 ) N ;
    - cycle\[0\]$_DFF_ sg13g2_dfrbpq_1 + PLACED ( 4800 15120 ) FS ;
    - cycle\[0\]$_DFF__1 sg13g2_tiehi + PLACED ( 19200 15120 ) FS ;
    - output1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 24000 15120 ) FS ;
    - output2 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 27840 15120 ) FS ;
END COMPONENTS
PINS 4 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
    - start + NET start + DIRECTION INPUT + USE SIGNAL ;
    - d[0] + NET d[0] + DIRECTION OUTPUT + USE SIGNAL ;
    - d[1] + NET d[1] + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 7 ;
    - clk ( PIN clk ) ( clkbuf_0_clk A ) + USE CLOCK
      + ROUTED Metal2 ( 12960 2000 ) ( * 8400 ) ;
    - clknet_0_clk ( cycle\[0\]$_DFF_ CLK ) ( clkload0 A ) ( clkbuf_0_clk X ) + USE CLOCK
      + ROUTED Metal2 ( 13920 8400 ) ( * 15960 )
      NEW Metal1 ( 13920 8400 ) Via1_YY ;
    - cycle\[0\] ( output2 A ) ( output1 A ) ( cycle\[0\]$_DFF_ Q ) + USE SIGNAL ;
    - d[0] ( PIN d[0] ) ( output1 X ) + USE SIGNAL ;
    - d[1] ( PIN d[1] ) ( output2 Y ) + USE SIGNAL ;
    - net1 ( cycle\[0\]$_DFF__1 L_HI ) ( cycle\[0\]$_DFF_ RESET_B ) + USE SIGNAL ;
    - start ( PIN start ) ( cycle\[0\]$_DFF_ D ) ( ANTENNA_1 A ) + USE SIGNAL ;
END NETS
END DESIGN
