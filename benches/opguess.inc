* bias and logic levels
* pfet gates a fixed drop below vdd, so the guess holds from 1.62 to 1.98 V
.nodeset v(xdut.xbias.gate)=0.73 v(xdut.xbias.pgate)={vdd-1.16} v(xdut.xbias.cgate)={vdd-1.16} v(xdut.xbias.sense)={vdd-1.16}
.nodeset v(xdut.xbias.vgs)=0.94 v(xdut.xbias.degen)=0.07 v(xdut.xbias.start)=0.02 v(xdut.vtap)=0.73
.nodeset v(xdut.ig1a)=0.73 v(xdut.ig1b)=0.73 v(xdut.ig2a)=0.73 v(xdut.ig2b)=0.73 v(xdut.ig3a)=0.73 v(xdut.ig3b)=0.73 v(xdut.ig4a)=0.73 v(xdut.ig4b)=0.73 v(xdut.ig5a)=0.73 v(xdut.ig5b)=0.73 v(xdut.ig6a)=0.73 v(xdut.ig6b)=0.73
.nodeset v(xdut.ic1a)=0.78 v(xdut.ic1b)=0.78 v(xdut.ic2a)=0.78 v(xdut.ic2b)=0.78 v(xdut.ic3a)=0.78 v(xdut.ic3b)=0.78 v(xdut.ic4a)=0.78 v(xdut.ic4b)=0.78 v(xdut.ic5a)=0.78 v(xdut.ic5b)=0.78 v(xdut.ic6a)=0.78 v(xdut.ic6b)=0.78
* input short drivers and wells, off or on as the harness's shorted says; shorted, the wells sit at the inputs
.nodeset v(xdut.xshort.shortb0)={vdd*(1-shorted)} v(xdut.xshort.shortb)={vdd*(1-shorted)} v(xdut.xshort.shorton)={vdd*shorted}
.nodeset v(xdut.xshort.welli)={vdd-shorted*(vdd-1.0)} v(xdut.xshort.wellq)={vdd-shorted*(vdd-1.0)}
* test mux at the select that a bench sets with alterparam select=N and reset
* select is defined here and not in the harness because the system bench's top-level deck takes this
* file alone. Every tree node sits at the level of the leaf it carries (the bias tap 14 at 0.73 V, the
* missing leaves 0 and 15 at vss). Left at 0 V, the tree loads the taps through their 20 kohm
* resistors while newton starts, and up to three of ten mismatch samples fell back at ff_cold.
.param select=0
.param select_bit0={select-2*floor(select/2)} select_bit1={floor(select/2)-2*floor(select/4)}
.param select_bit2={floor(select/4)-2*floor(select/8)} select_bit3={floor(select/8)}
.func mux_node(leaf) {leaf == 0 || leaf == 15 ? 0 : (leaf == 14 ? 0.73 : 1.0)}
* mux_well repeats mux_node's levels because a .func cannot call another .func
.func mux_well(conducts, leaf) {conducts ? (leaf == 0 || leaf == 15 ? 0 : (leaf == 14 ? 0.73 : 1.0)) : vdd}
.nodeset v(xdut.xmux.r1)=1.0 v(xdut.xmux.r2)=1.0 v(xdut.xmux.r3)=1.0 v(xdut.xmux.r4)=1.0 v(xdut.xmux.r5)=1.0
.nodeset v(xdut.xmux.r6)=1.0 v(xdut.xmux.r7)=1.0 v(xdut.xmux.r8)=1.0 v(xdut.xmux.r9)=1.0 v(xdut.xmux.r10)=1.0
.nodeset v(xdut.xmux.r11)=1.0 v(xdut.xmux.r12)=1.0 v(xdut.xmux.r13)=1.0 v(xdut.xmux.r14)=0.73
.nodeset v(xdut.xmux.a0)={mux_node(select_bit0)} v(xdut.xmux.a1)={mux_node(2 + select_bit0)}
.nodeset v(xdut.xmux.a2)={mux_node(4 + select_bit0)} v(xdut.xmux.a3)={mux_node(6 + select_bit0)}
.nodeset v(xdut.xmux.a4)={mux_node(8 + select_bit0)} v(xdut.xmux.a5)={mux_node(10 + select_bit0)}
.nodeset v(xdut.xmux.a6)={mux_node(12 + select_bit0)} v(xdut.xmux.a7)={mux_node(14 + select_bit0)}
.nodeset v(xdut.xmux.b0)={mux_node(2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.b1)={mux_node(4 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.b2)={mux_node(8 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.b3)={mux_node(12 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.c0)={mux_node(4 * select_bit2 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.c1)={mux_node(8 + 4 * select_bit2 + 2 * select_bit1 + select_bit0)}
* a conducting pfet's well sits at its tap side and an off one's at vdd; from 0 V their junctions turn newton away
.nodeset v(xdut.xmux.ws0_1)={mux_well(select_bit0 == 1, 1)} v(xdut.xmux.ws0_2)={mux_well(select_bit0 == 0, 2)}
.nodeset v(xdut.xmux.ws0_3)={mux_well(select_bit0 == 1, 3)} v(xdut.xmux.ws0_4)={mux_well(select_bit0 == 0, 4)}
.nodeset v(xdut.xmux.ws0_5)={mux_well(select_bit0 == 1, 5)} v(xdut.xmux.ws0_6)={mux_well(select_bit0 == 0, 6)}
.nodeset v(xdut.xmux.ws0_7)={mux_well(select_bit0 == 1, 7)} v(xdut.xmux.ws0_8)={mux_well(select_bit0 == 0, 8)}
.nodeset v(xdut.xmux.ws0_9)={mux_well(select_bit0 == 1, 9)} v(xdut.xmux.ws0_10)={mux_well(select_bit0 == 0, 10)}
.nodeset v(xdut.xmux.ws0_11)={mux_well(select_bit0 == 1, 11)} v(xdut.xmux.ws0_12)={mux_well(select_bit0 == 0, 12)}
.nodeset v(xdut.xmux.ws0_13)={mux_well(select_bit0 == 1, 13)} v(xdut.xmux.ws0_14)={mux_well(select_bit0 == 0, 14)}
.nodeset v(xdut.xmux.ws1_0)={mux_well(select_bit1 == 0, select_bit0)}
.nodeset v(xdut.xmux.ws1_1)={mux_well(select_bit1 == 1, 2 + select_bit0)}
.nodeset v(xdut.xmux.ws1_2)={mux_well(select_bit1 == 0, 4 + select_bit0)}
.nodeset v(xdut.xmux.ws1_3)={mux_well(select_bit1 == 1, 6 + select_bit0)}
.nodeset v(xdut.xmux.ws1_4)={mux_well(select_bit1 == 0, 8 + select_bit0)}
.nodeset v(xdut.xmux.ws1_5)={mux_well(select_bit1 == 1, 10 + select_bit0)}
.nodeset v(xdut.xmux.ws1_6)={mux_well(select_bit1 == 0, 12 + select_bit0)}
.nodeset v(xdut.xmux.ws1_7)={mux_well(select_bit1 == 1, 14 + select_bit0)}
.nodeset v(xdut.xmux.ws2_0)={mux_well(select_bit2 == 0, 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.ws2_1)={mux_well(select_bit2 == 1, 4 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.ws2_2)={mux_well(select_bit2 == 0, 8 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.ws2_3)={mux_well(select_bit2 == 1, 12 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.ws3_0)={mux_well(select_bit3 == 0, 4 * select_bit2 + 2 * select_bit1 + select_bit0)}
.nodeset v(xdut.xmux.ws3_1)={mux_well(select_bit3 == 1, 8 + 4 * select_bit2 + 2 * select_bit1 + select_bit0)}
* first stages, cmfb outputs and cmfb tails of every amplifier, which mismatch moves enough to lose newton
* without the tail seed the cmfb pair starts off, and newton falls back to gmin stepping at tt
.nodeset v(xdut.xa1.xopamp.firstn)={vdd-1.1} v(xdut.xa1.xopamp.firstp)={vdd-1.1} v(xdut.xa1.cmfb)={vdd-1.2} v(xdut.xa1.xcmfb.tail)=0.27
.nodeset v(xdut.xa2.xopamp.firstn)={vdd-1.1} v(xdut.xa2.xopamp.firstp)={vdd-1.1} v(xdut.xa2.cmfb)={vdd-1.2} v(xdut.xa2.xcmfb.tail)=0.27
.nodeset v(xdut.xa3.xopamp.firstn)={vdd-1.1} v(xdut.xa3.xopamp.firstp)={vdd-1.1} v(xdut.xa3.cmfb)={vdd-1.2} v(xdut.xa3.xcmfb.tail)=0.27
.nodeset v(xdut.xa4.xopamp.firstn)={vdd-1.1} v(xdut.xa4.xopamp.firstp)={vdd-1.1} v(xdut.xa4.cmfb)={vdd-1.2} v(xdut.xa4.xcmfb.tail)=0.27
.nodeset v(xdut.xa5.xopamp.firstn)={vdd-1.1} v(xdut.xa5.xopamp.firstp)={vdd-1.1} v(xdut.xa5.cmfb)={vdd-1.2} v(xdut.xa5.xcmfb.tail)=0.27
.nodeset v(xdut.xa6.xopamp.firstn)={vdd-1.1} v(xdut.xa6.xopamp.firstp)={vdd-1.1} v(xdut.xa6.cmfb)={vdd-1.2} v(xdut.xa6.xcmfb.tail)=0.27
