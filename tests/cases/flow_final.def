VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN caytune_cal ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 159060 159060 ) ;
ROW ROW_0 CoreSite 17760 18900 N DO 257 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 17760 22680 FS DO 257 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
    - ANTENNA_input16_A sg13g2_antennanp + SOURCE TIMING + PLACED ( 130080 64260 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 18720 18900 ) N ;
    - FILLER_1_0 sg13g2_decap_8 + SOURCE DIST + PLACED ( 17760 22680 ) FS ;
    - FILLER_1_8 sg13g2_decap_4 + SOURCE DIST + PLACED ( 21600 22680 ) FS ;
    - FILLER_1_12 sg13g2_decap_4
      + SOURCE DIST + PLACED ( 23520 22680 ) FS ;
    - calibrated$_DFFE_PN0P_ sg13g2_dfrbpq_1 + PLACED ( 124320 56700 ) N ;
    - code_kept\[0\]$_DFFE_PN0P_ sg13g2_dfrbpq_1 + PLACED ( 120960 26460 ) N ;
    - enable_sync\[0\]$_DFF_PN0__1 sg13g2_tiehi + SOURCE TIMING + PLACED ( 94560 128520 ) FS ;
    - input16 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 131040 64260 ) N ;
END COMPONENTS
END DESIGN
