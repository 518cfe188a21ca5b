.subckt vestrim inp inn vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d
+ trim0 trim1 trim2 trim3 trim4 trim5 y vdd vss

xbias ibias1 ibias2 vdd vss bias

xint1 inp inn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1d ph2 ph2d y yb
+ trim0 trim1 trim2 trim3 trim4 trim5 ibias1 vdd vss int1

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
