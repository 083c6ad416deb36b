# Planted hvtp corner for flows/block/vt_corners.tcl (tests/test_block.py).
# Two unithd rows sharing the VPWR edge at y = 2.72 um: row_0 N, row_1 FS.
# At x = 4.60 um (site 10) the banded inv_1 of row_0 ends below-left and the
# banded inv_1 of row_1 starts above-right, with the unbanded SDPL cells in the
# other two quadrants: the two hvtp bands touch at one point (KLayout hvtp.1/2).
# Site map (0.46 um sites):
#   row_1 FS  tap | sdpl_and2_1 1..9  | inv_1 10..12 | free   | tap 29
#   row_0 N   tap | free 1..6 | inv_1 7..9 | sdpl_or2_1 10..19 | free | tap 29
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vt_corner ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 13800 5440 ) ;
ROW row_0 unithd 0 0 N DO 30 BY 1 STEP 460 0 ;
ROW row_1 unithd 0 2720 FS DO 30 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - tap_0_l itsy_sc__tap_1 + FIXED ( 0 0 ) N ;
    - tap_0_r itsy_sc__tap_1 + FIXED ( 13340 0 ) N ;
    - tap_1_l itsy_sc__tap_1 + FIXED ( 0 2720 ) FS ;
    - tap_1_r itsy_sc__tap_1 + FIXED ( 13340 2720 ) FS ;
    - inv_lo itsy_sc__inv_1 + PLACED ( 3220 0 ) N ;
    - sdpl_lo itsy_sc__sdpl_or2_1 + PLACED ( 4600 0 ) N ;
    - sdpl_up itsy_sc__sdpl_and2_1 + PLACED ( 460 2720 ) FS ;
    - inv_up itsy_sc__inv_1 + PLACED ( 4600 2720 ) FS ;
END COMPONENTS
END DESIGN
