# ---------------------------------------------------------------------------
# three_nets.def  Three hand-placed nets for the length code
# ---------------------------------------------------------------------------
# Each inverter is placed so that the centre of its A pin (LEF rectangle
# 0.320 1.075 0.650 1.315, centre 0.485 1.195) falls on a whole micrometre.
#
#   net  driver        sinks (A pin centres, um)      fanout  Steiner  half-perimeter
#   n1   in1 (0, 10)   u1 (10, 10)                         1       10              10
#   n2   in2 (0, 30)   u2 (20, 30), u3 (20, 50)            2       40              40
#   n3   in3 (40, 60)  u4 (40, 80), u5 (60, 60), u6 (60, 80)  3    60              40
#
# clk drives the flip-flop's CLK pin and is left out as a clock net, VPWR and
# VGND as power and ground, and u1's output net n4 has no sink.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN three_nets ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;

COMPONENTS 7 ;
    - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 9515 8805 ) N ;
    - u2 sky130_fd_sc_hd__inv_1 + PLACED ( 19515 28805 ) N ;
    - u3 sky130_fd_sc_hd__inv_1 + PLACED ( 19515 48805 ) N ;
    - u4 sky130_fd_sc_hd__inv_1 + PLACED ( 39515 78805 ) N ;
    - u5 sky130_fd_sc_hd__inv_1 + PLACED ( 59515 58805 ) N ;
    - u6 sky130_fd_sc_hd__inv_1 + PLACED ( 59515 78805 ) N ;
    - ff sky130_fd_sc_hd__dfxtp_1 + PLACED ( 70000 5440 ) N ;
END COMPONENTS

PINS 4 ;
    - in1 + NET n1 + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -70 -70 ) ( 70 70 ) + PLACED ( 0 10000 ) N ;
    - in2 + NET n2 + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -70 -70 ) ( 70 70 ) + PLACED ( 0 30000 ) N ;
    - in3 + NET n3 + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -70 -70 ) ( 70 70 ) + PLACED ( 40000 60000 ) N ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -70 -70 ) ( 70 70 ) + PLACED ( 0 90000 ) N ;
END PINS

SPECIALNETS 2 ;
    - VPWR ( * VPWR ) ( * VPB ) + USE POWER ;
    - VGND ( * VGND ) ( * VNB ) + USE GROUND ;
END SPECIALNETS

NETS 5 ;
    - n1 ( PIN in1 ) ( u1 A ) + USE SIGNAL ;
    - n2 ( PIN in2 ) ( u2 A ) ( u3 A ) + USE SIGNAL ;
    - n3 ( PIN in3 ) ( u4 A ) ( u5 A ) ( u6 A ) + USE SIGNAL ;
    - n4 ( u1 Y ) + USE SIGNAL ;
    - clk ( PIN clk ) ( ff CLK ) + USE SIGNAL ;
END NETS

END DESIGN
