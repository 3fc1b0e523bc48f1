.subckt ossiq_cmfb outp outn vcm cmfb cm ibg pd pdb vdd vss

* common mode sensing
* 39.4 kohm each side at tt, 4.3% of the conductance of the 1.7 kohm load
xsensep outp cm vss sky130_fd_pr__res_high_po w=1 l=120
xsensen outn cm vss sky130_fd_pr__res_high_po w=1 l=120
* 0.2 pF across each sense resistor cancels the pole of the error pair gates
xcbypassp outp cm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcbypassn outn cm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* error amplifier
* same 2/1 um unit as the opamp tail, so both tails track
xmbias ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 uA, 20 uA per side
xmtail tail ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current density of the input pair, near weak inversion for gm
xmsense cmfb cm tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matched to msense
xmref refd vcm tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* two load units, 1:9 into the first stage loads
xmdiode diode cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 m=2 mult=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
* matched to mdiode
xmrefload refdiode refd vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 m=2 mult=2 ad=0.406 as=0.406 pd=3.38 ps=3.38

* power-down
* both diodes are opened before cmfb is pulled low, so the first-stage loads turn fully on and no
* current flows from either diode through the error pair into the hold. A switch in the drain leaves
* each diode's gm, and so the cmfb node's pole, as it was.
* 1/0.15 um nfet, and a 1/0.25 um pfet, because at ff, 85 C a 0.15 um pfet leaks about 57 nA a micron
xmopenn diode pdb cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmopenp diode pd cmfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to mopenn and mopenp
xmopenrefn refdiode pdb refd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmopenrefp refdiode pd refd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, only leakage to hold
xmhold cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ossiq_cmfb
