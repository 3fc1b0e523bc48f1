* bias and logic levels
* pfet gates a fixed drop below vdd, so the guess holds from 1.62 to 1.98 V
.nodeset v(xdut.xbias.gate)=0.73 v(xdut.xbias.pgate)={vdd-1.16} v(xdut.xbias.cgate)={vdd-1.16} v(xdut.xbias.sense)={vdd-1.16}
.nodeset v(xdut.xbias.vgs)=0.94 v(xdut.xbias.degen)=0.07 v(xdut.xbias.start)=0.02 v(xdut.vtap)=0.73
.nodeset v(xdut.ig1a)=0.73 v(xdut.ig1b)=0.73 v(xdut.ig2a)=0.73 v(xdut.ig2b)=0.73 v(xdut.ig3a)=0.73 v(xdut.ig3b)=0.73 v(xdut.ig4a)=0.73 v(xdut.ig4b)=0.73 v(xdut.ig5a)=0.73 v(xdut.ig5b)=0.73 v(xdut.ig6a)=0.73 v(xdut.ig6b)=0.73
.nodeset v(xdut.ic1a)=0.78 v(xdut.ic1b)=0.78 v(xdut.ic2a)=0.78 v(xdut.ic2b)=0.78 v(xdut.ic3a)=0.78 v(xdut.ic3b)=0.78 v(xdut.ic4a)=0.78 v(xdut.ic4b)=0.78 v(xdut.ic5a)=0.78 v(xdut.ic5b)=0.78 v(xdut.ic6a)=0.78 v(xdut.ic6b)=0.78
* input short drivers and wells, off or on as the harness's shorted says; shorted, the wells sit at the inputs
.nodeset v(xdut.xshort.shortb0)={vdd*(1-shorted)} v(xdut.xshort.shortb)={vdd*(1-shorted)} v(xdut.xshort.shorton)={vdd*shorted}
.nodeset v(xdut.xshort.welli)={vdd-shorted*(vdd-1.0)} v(xdut.xshort.wellq)={vdd-shorted*(vdd-1.0)}
* test mux wells for select 0, where every bench but the system bench leaves the mux
* from 0 V the well junctions turn newton away: conducting wells at the tap level (the bias tap
* at 0.73 V), those below the missing leaf 0 at vss and the rest at vdd
.nodeset v(xdut.xmux.ws0_1)={vdd} v(xdut.xmux.ws0_2)=1.0 v(xdut.xmux.ws0_3)={vdd} v(xdut.xmux.ws0_4)=1.0 v(xdut.xmux.ws0_5)={vdd} v(xdut.xmux.ws0_6)=1.0 v(xdut.xmux.ws0_7)={vdd}
.nodeset v(xdut.xmux.ws0_8)=1.0 v(xdut.xmux.ws0_9)={vdd} v(xdut.xmux.ws0_10)=1.0 v(xdut.xmux.ws0_11)={vdd} v(xdut.xmux.ws0_12)=1.0 v(xdut.xmux.ws0_13)={vdd} v(xdut.xmux.ws0_14)=0.73
.nodeset v(xdut.xmux.ws1_0)=0 v(xdut.xmux.ws1_1)={vdd} v(xdut.xmux.ws1_2)=1.0 v(xdut.xmux.ws1_3)={vdd} v(xdut.xmux.ws1_4)=1.0 v(xdut.xmux.ws1_5)={vdd} v(xdut.xmux.ws1_6)=1.0
.nodeset v(xdut.xmux.ws1_7)={vdd} v(xdut.xmux.ws2_0)=0 v(xdut.xmux.ws2_1)={vdd} v(xdut.xmux.ws2_2)=1.0 v(xdut.xmux.ws2_3)={vdd} v(xdut.xmux.ws3_0)=0 v(xdut.xmux.ws3_1)={vdd}
* first stages, cmfb outputs and cmfb tails of every amplifier, which mismatch moves enough to lose newton
* without the tail seed the cmfb pair starts off, and newton falls back to gmin stepping at tt
.nodeset v(xdut.xa1.xopamp.firstn)={vdd-1.1} v(xdut.xa1.xopamp.firstp)={vdd-1.1} v(xdut.xa1.cmfb)={vdd-1.2} v(xdut.xa1.xcmfb.tail)=0.27
.nodeset v(xdut.xa2.xopamp.firstn)={vdd-1.1} v(xdut.xa2.xopamp.firstp)={vdd-1.1} v(xdut.xa2.cmfb)={vdd-1.2} v(xdut.xa2.xcmfb.tail)=0.27
.nodeset v(xdut.xa3.xopamp.firstn)={vdd-1.1} v(xdut.xa3.xopamp.firstp)={vdd-1.1} v(xdut.xa3.cmfb)={vdd-1.2} v(xdut.xa3.xcmfb.tail)=0.27
.nodeset v(xdut.xa4.xopamp.firstn)={vdd-1.1} v(xdut.xa4.xopamp.firstp)={vdd-1.1} v(xdut.xa4.cmfb)={vdd-1.2} v(xdut.xa4.xcmfb.tail)=0.27
.nodeset v(xdut.xa5.xopamp.firstn)={vdd-1.1} v(xdut.xa5.xopamp.firstp)={vdd-1.1} v(xdut.xa5.cmfb)={vdd-1.2} v(xdut.xa5.xcmfb.tail)=0.27
.nodeset v(xdut.xa6.xopamp.firstn)={vdd-1.1} v(xdut.xa6.xopamp.firstp)={vdd-1.1} v(xdut.xa6.cmfb)={vdd-1.2} v(xdut.xa6.xcmfb.tail)=0.27
