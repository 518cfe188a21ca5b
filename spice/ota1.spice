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
xnrep vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=5 ad=0.928 as=0.464 pd=6.98 ps=3.49

* nmos cascode bias: half a pmos unit into a long diode, which puts the fold
* nodes at 0.30 V (ss) to 0.34 V (ff), 0.07 V and more above the sinks' vdsat
xpfeedn vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.6757 as=0.33785 pd=5.24 ps=2.62
xnbiasc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos cascode bias: a vbref sink into a diode, which leaves the top sources 0.23 V
* at ss and 0.32 V at ff, 85 C and 1.62 V; the sink runs in triode, which is intended
* with the diode at L 2 the sources took 0.44 V at ff, 85 C and 1.62 V, and the
* cascodes left saturation with their outputs at 1.1 V
xnfeedp vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbiasc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 16 pmos units (80 uA): 0.11 V above vdsat at ss with the inputs at 0.2 V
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
xptail13 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail14 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail15 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xptail16 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2

* input pair, 16 fingers of 3.5/0.5 at 40 uA: gm/id 17 at ss and 12 at ff, 0.71 uA/um;
* 28 um2 gives 1.1 mV vt sigma
xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79 m=16 mult=16
xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79 m=16 mult=16

* sink unit 3.2/5 at 5 uA: gm/id 9 at ss and 6.4 at ff, vdsat 0.18 to 0.27 V; long and
* weakly driven, so the sinks add less thermal and flicker noise for the pair's gm
* fourteen units a side carry the pair's 40 uA and the branch's 30 uA
xnsinkn foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=5 ad=0.464 as=0.464 pd=3.49 ps=3.49 m=10 mult=10
xnsinkp foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=5 ad=0.464 as=0.464 pd=3.49 ps=3.49 m=10 mult=10

* common-mode sinks, four units a side of 2.4/3.75: the sink unit's W/L, so they mirror
* vbref, at a little over half its gate area, because the gates on cmc load cmfb1's
* sense capacitors and 3.2/5 units slowed the cm loop to 2.0 MHz at ss
xncmn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=3.75 ad=0.348 as=0.348 pd=2.69 ps=2.69 m=4 mult=4
xncmp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=3.75 ad=0.348 as=0.348 pd=2.69 ps=2.69 m=4 mult=4

* nmos cascodes, 12 fingers of 3/1 at 30 uA: gm/id 21 at ss and 16 at ff, vdsat 0.07 to
* 0.11 V, which leaves the low output 0.05 V above saturation at 0.5 V at ff; L 1 for the
* output resistance that the longer sinks no longer dominate
xncasn outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 m=12 mult=12
xncasp outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 m=12 mult=12

* pmos cascodes, 16 fingers of 4/1 at 30 uA: gm/id 16 at ss and 12 at ff, vdsat 0.11 to
* 0.14 V; L 1 doubles their output resistance at twice the current
xpcasn outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=16 mult=16
xpcasp outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=16 mult=16

* top sources, six pmos units a side (30 uA): the current that a rising output slews
* with, while the tail's whole 80 uA sits in its fold node
xpsrcn1 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn2 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn3 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn4 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn5 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcn6 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp1 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp2 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp3 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp4 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp5 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2
xpsrcp6 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.33785 as=0.33785 pd=2.62 ps=2.62 m=2 mult=2

.ends ota1
