.subckt ota2 inp inn outp outn cmc vbref ibias vdd vss

* pmos mirror unit 15/0.5 at 2.5 uA: 0.17 uA/um, gm/id 21, vdsat 0.06 V, VSG 1.10 V at ss
* bias diode, two units: short and wide, so ibias stays 0.52 V above vss at ss and 5 uA
xpbias1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpbias2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* replica: one pmos unit into one sink unit, so vbref is the sink gate voltage
* that balances the fold nodes; the fixed sinks share it
xpfeedr vbref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnrep vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* nmos cascode bias: one pmos unit into a long diode, which puts the fold nodes at
* 0.21 V (ss) to 0.26 V (ff); L 3.5 is past the tables and was set in an op sweep
xpfeedn vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnbiasc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos cascode bias: a vbref sink unit into a diode, which leaves the top sources 0.14 V
* above vdsat at ss and 0.20 V at ff, 85 C and 1.62 V; the sink runs in triode at ss,
* which is intended
* with the diode at L 2 the cascodes reached the edge of saturation at ff, 85 C and
* 1.62 V with an output at 1.1 V, as ota1's did
xnfeedp vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xpbiasc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, six units (15 uA): set by slew, since Ci2 first kicks the outputs the wrong way
* and the largest ph2 step then slews about 1 V differential; vdsat 0.06 V leaves
* 0.16 V of margin at ss with the inputs at 0.2 V
xptail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xptail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xptail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xptail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xptail5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xptail6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* input pair: 1.25 uA/um at L 0.5, gm/id 14 and VSG 1.21 V at ss
xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink unit 3.2/2 at 2.5 uA: 0.78 uA/um, gm/id 18, vdsat 0.09 V, gm/gds 190 at ss
* four fixed units a side. With the common-mode unit a side sinks 12.5 uA, less than the
* tail, so a fully steered side cuts its cascode off while slewing and its fold node rises
* to the tail; it is back in about 35 ns at ss, inside the 0.1% settling of 90 ns.
xnsinkn1 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn2 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn3 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn4 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp1 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp2 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp3 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp4 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* common-mode sinks, one unit a side
xncmn1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xncmp1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* nmos cascodes: 2.5 uA/um at L 0.5, gm/id 18, vdsat 0.08 V at ss
xncasn outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascodes: 0.71 uA/um at L 0.5, gm/id 17, vdsat 0.10 V at ss
xpcasn outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpcasp outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* top sources, two pmos units a side (5 uA)
xpsrcn1 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpsrcn2 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpsrcp1 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpsrcp2 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* estimated wire loads
cwire_foldn foldn vss 1.5f
cwire_foldp foldp vss 1.5f
cwire_tail tail vss 3f
cwire_outn outn vss 3f
cwire_outp outp vss 3f

.ends ota2
