.subckt dac_logic ph1d ph2d y yb trim0 trim1 trim2 trim3 trim4 trim5
+ pos_refp_b1 pos_refn1 neg_refp_b1 neg_refn1 cm1
+ pos_refp_b2 pos_refn2 neg_refp_b2 neg_refn2 cm2
+ pos_refp_b4 pos_refn4 neg_refp_b4 neg_refn4 cm4
+ pos_refp_b8 pos_refn8 neg_refp_b8 neg_refn8 cm8
+ pos_refp_b16 pos_refn16 neg_refp_b16 neg_refn16 cm16
+ pos_refp_b89 pos_refn89 neg_refp_b89 neg_refn89 cm89
+ vdd vss

* Each group has five controls. Its positive-side unit goes to vrefp and its negative-side
* unit to vrefn while up = ph2d y + ph1d sel sign is high, the other way round while
* down = ph2d yb + ph1d sel !sign is high, and both sides go to vcm while ph1d !sel is high.
* The phases never overlap and the code is static, so the three are exclusive.

* sign decode
xsign_b trim5 sign_b vdd vss inv_1

* group of 1 unit, trim0
xsel1_up_n trim0 trim5 sel1_up_b vdd vss nand2_1
xsel1_up sel1_up_b sel1_up vdd vss inv_1
xsel1_dn_n trim0 sign_b sel1_dn_b vdd vss nand2_1
xsel1_dn sel1_dn_b sel1_dn vdd vss inv_1
xsel1_off trim0 sel1_off vdd vss inv_1
xup1 ph2d y ph1d sel1_up pos_refp_b1 vdd vss aoi22_1
xup1_i pos_refp_b1 neg_refn1 vdd vss inv_1
xdn1 ph2d yb ph1d sel1_dn neg_refp_b1 vdd vss aoi22_1
xdn1_i neg_refp_b1 pos_refn1 vdd vss inv_1
xcm1_n ph1d sel1_off cm1_b vdd vss nand2_1
xcm1 cm1_b cm1 vdd vss inv_1

* group of 2 units, trim1
xsel2_up_n trim1 trim5 sel2_up_b vdd vss nand2_1
xsel2_up sel2_up_b sel2_up vdd vss inv_1
xsel2_dn_n trim1 sign_b sel2_dn_b vdd vss nand2_1
xsel2_dn sel2_dn_b sel2_dn vdd vss inv_1
xsel2_off trim1 sel2_off vdd vss inv_1
xup2 ph2d y ph1d sel2_up pos_refp_b2 vdd vss aoi22_1
xup2_i pos_refp_b2 neg_refn2 vdd vss inv_1
xdn2 ph2d yb ph1d sel2_dn neg_refp_b2 vdd vss aoi22_1
xdn2_i neg_refp_b2 pos_refn2 vdd vss inv_1
xcm2_n ph1d sel2_off cm2_b vdd vss nand2_1
xcm2 cm2_b cm2 vdd vss inv_1

* group of 4 units, trim2
xsel4_up_n trim2 trim5 sel4_up_b vdd vss nand2_1
xsel4_up sel4_up_b sel4_up vdd vss inv_1
xsel4_dn_n trim2 sign_b sel4_dn_b vdd vss nand2_1
xsel4_dn sel4_dn_b sel4_dn vdd vss inv_1
xsel4_off trim2 sel4_off vdd vss inv_1
xup4 ph2d y ph1d sel4_up pos_refp_b4 vdd vss aoi22_1
xup4_i pos_refp_b4 neg_refn4 vdd vss inv_1
xdn4 ph2d yb ph1d sel4_dn neg_refp_b4 vdd vss aoi22_1
xdn4_i neg_refp_b4 pos_refn4 vdd vss inv_1
xcm4_n ph1d sel4_off cm4_b vdd vss nand2_1
xcm4 cm4_b cm4 vdd vss inv_1

* group of 8 units, trim3
xsel8_up_n trim3 trim5 sel8_up_b vdd vss nand2_1
xsel8_up sel8_up_b sel8_up vdd vss inv_1
xsel8_dn_n trim3 sign_b sel8_dn_b vdd vss nand2_1
xsel8_dn sel8_dn_b sel8_dn vdd vss inv_1
xsel8_off trim3 sel8_off vdd vss inv_1
xup8 ph2d y ph1d sel8_up pos_refp_b8 vdd vss aoi22_1
xup8_i pos_refp_b8 neg_refn8 vdd vss inv_1
xdn8 ph2d yb ph1d sel8_dn neg_refp_b8 vdd vss aoi22_1
xdn8_i neg_refp_b8 pos_refn8 vdd vss inv_1
xcm8_n ph1d sel8_off cm8_b vdd vss nand2_1
xcm8 cm8_b cm8 vdd vss inv_1

* group of 16 units, trim4
xsel16_up_n trim4 trim5 sel16_up_b vdd vss nand2_1
xsel16_up sel16_up_b sel16_up vdd vss inv_1
xsel16_dn_n trim4 sign_b sel16_dn_b vdd vss nand2_1
xsel16_dn sel16_dn_b sel16_dn vdd vss inv_1
xsel16_off trim4 sel16_off vdd vss inv_1
xup16 ph2d y ph1d sel16_up pos_refp_b16 vdd vss aoi22_1
xup16_i pos_refp_b16 neg_refn16 vdd vss inv_1
xdn16 ph2d yb ph1d sel16_dn neg_refp_b16 vdd vss aoi22_1
xdn16_i neg_refp_b16 pos_refn16 vdd vss inv_1
xcm16_n ph1d sel16_off cm16_b vdd vss nand2_1
xcm16 cm16_b cm16 vdd vss inv_1

* fixed group of 89 units, never selected
* its switches are 13 um wide, so every control gets an inv_4 stage
xup89 ph2d y up89_b vdd vss nand2_1
xup89_i up89_b neg_refn89 vdd vss inv_4
xup89_o neg_refn89 pos_refp_b89 vdd vss inv_4
xdn89 ph2d yb dn89_b vdd vss nand2_1
xdn89_i dn89_b pos_refn89 vdd vss inv_4
xdn89_o pos_refn89 neg_refp_b89 vdd vss inv_4
xcm89_b ph1d cm89_b vdd vss inv_1
xcm89 cm89_b cm89 vdd vss inv_4
.ends dac_logic
