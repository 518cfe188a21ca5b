.subckt ota1 inp inn outp outn cmc vbref ibias vdd vss

* a drawn group of fingers is one instance of m fingers with mult = m, so that it draws
* the mismatch of its total, with the junctions of a middle finger as extracted (each
* shared column split between the fingers on either side)

* pmos mirror unit 4.66/1 at 5 uA, two fingers of 2.33: gm/id 12 at L 1, 1.07 uA/um,
* vdsat 0.15 V at ss
* bias diode, two units for the 10 uA drawn by the bias block
xpbias1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpbias2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2

* replica: one pmos unit into one sink unit, so vbref is the sink gate voltage
* that balances the fold nodes; the fixed sinks share it
xpfeedr vbref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xnrep vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* nmos cascode bias: half a pmos unit into a long diode, which puts the fold
* nodes at 0.26 V (ss) to 0.29 V (ff)
xpfeedn vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.6757 as=0.6757 pd=5.24 ps=5.24
xnbiasc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos cascode bias: a vbref sink into a diode, which leaves the top sources 0.24 V
* at ss and 0.33 V at ff, 85 C and 1.62 V; the sink runs in triode, which is intended
* with the diode at L 2 the sources took 0.44 V at ff, 85 C and 1.62 V, and the
* cascodes left saturation with their outputs at 1.1 V
xnfeedp vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbiasc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 12 pmos units (60 uA): 0.11 V above vdsat at ss with the inputs at 0.2 V
xptail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail7 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail8 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail9 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail10 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail11 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail12 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2

* input pair, 16 fingers of 3.5: gm/id 18 at L 0.5, 0.51 uA/um at ss; 28 um2 gives
* 1.1 mV vt sigma
xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79 m=16 mult=16
xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79 m=16 mult=16

* sink unit 3.2/2 at 5 uA: gm/id 14 at L 2, 1.6 uA/um, vdsat 0.12 V at ss
* fixed sinks, six units a side
xnsinkn1 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn2 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn3 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn4 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn5 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkn6 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp1 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp2 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp3 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp4 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp5 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnsinkp6 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* common-mode sinks, three units a side
xncmn1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xncmn2 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xncmn3 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xncmp1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xncmp2 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xncmp3 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* nmos cascodes, 4 fingers of 1.5: gm/id 18 at L 0.5, 2.4 uA/um at ss, vdsat 0.08 V
xncasn outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=4 mult=4
xncasp outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=4 mult=4

* pmos cascodes, 8 fingers of 2.5: gm/id 17 at L 0.5, 0.72 uA/um at ss, vdsat 0.10 V
xpcasn outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 m=8 mult=8
xpcasp outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 m=8 mult=8

* top sources, three pmos units a side (15 uA)
xpsrcn1 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn2 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn3 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp1 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp2 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp3 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2

.ends ota1
