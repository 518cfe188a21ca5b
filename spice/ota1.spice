.subckt ota1 inp inn outp outn cmc vbref ibias vdd vss

* pmos mirror unit 4.66/1 at 5 uA: gm/id 12 at L 1, 1.07 uA/um, vdsat 0.15 V at ss
* bias diode, two units for the 10 uA drawn by the bias block
xpbias1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xpbias2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9

* replica: one pmos unit into one sink unit, so vbref is the sink gate voltage
* that balances the fold nodes; the fixed sinks share it
xpfeedr vbref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xnrep vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* nmos cascode bias: half a pmos unit into a long diode, which puts the fold
* nodes at 0.26 V (ss) to 0.29 V (ff)
xpfeedn vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.33 l=1 ad=0.6757 as=0.6757 pd=5.24 ps=5.24
xnbiasc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos cascode bias: a vbref sink into a long diode, which leaves the top
* sources 0.28 V at ss; the sink runs in triode at ss, which is intended
xnfeedp vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbiasc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 12 pmos units (60 uA): 0.11 V above vdsat at ss with the inputs at 0.2 V
xptail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail7 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail8 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail9 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail10 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail11 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xptail12 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9

* input pair: gm/id 18 at L 0.5, 0.51 uA/um at ss; 28 um2 gives 1.1 mV vt sigma
xpinp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.6 ps=112.6
xpinn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.6 ps=112.6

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

* nmos cascodes: gm/id 18 at L 0.5, 2.4 uA/um at ss, vdsat 0.08 V
xncasn outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasp outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pmos cascodes: gm/id 17 at L 0.5, 0.72 uA/um at ss, vdsat 0.10 V
xpcasn outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcasp outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top sources, three pmos units a side (15 uA)
xpsrcn1 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xpsrcn2 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xpsrcn3 srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xpsrcp1 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xpsrcp2 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9
xpsrcp3 srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.66 l=1 ad=1.351 as=1.351 pd=9.9 ps=9.9

.ends ota1
