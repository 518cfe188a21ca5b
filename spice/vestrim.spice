.subckt vestrim inp inn vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d
+ trim0 trim1 trim2 trim3 trim4 trim5 y vdd vss

xbias ibias1 ibias2 vdd vss bias

* first integrator: drawn core and its schematic drivers
xdrive1 ph1 ph1d ph2 ph2d y yb trim0 trim1 trim2 trim3 trim4 trim5
+ p1 p1b p2 p2b p1d p1db p2d
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ vdd vss int1_drive
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p2 p2b p1d p1db p2d
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ ibias1 vdd vss int1

xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb ibias2 vdd vss int2

* decides on the rising edge of ph1, after int2 has settled in ph2
xcomparator x2p x2n ph1 y yb vdd vss comparator

* estimated wire loads between the blocks
cwire_x1p x1p vss 20f
cwire_x1n x1n vss 20f
cwire_x2p x2p vss 20f
cwire_x2n x2n vss 20f
cwire_y y vss 30f
cwire_yb yb vss 30f
.ends vestrim
