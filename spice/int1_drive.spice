.subckt int1_drive ph1 ph1d ph2 ph2d y yb trim0 trim1 trim2 trim3 trim4 trim5
+ p1 p1b p2 p2b p1d p1db p2d
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ vdd vss

* phase buffers
* p2db has no load in the core; it stays so that every phase sees the same buffer
xbuf_ph1 ph1 p1 p1b vdd vss phase_buffer
xbuf_ph2 ph2 p2 p2b vdd vss phase_buffer
xbuf_ph1d ph1d p1d p1db vdd vss phase_buffer
xbuf_ph2d ph2d p2d p2db vdd vss phase_buffer

* DAC and trim decode
xlogic p1d p2d y yb trim0 trim1 trim2 trim3 trim4 trim5
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ vdd vss dac_logic
.ends int1_drive
