amp_coreop: operating point of the core and of the first amplifier
.include ../spice/ossiq_core.spice
.include harness.inc


.control
op
print v(xdut.xa1.xopamp.firstn) v(xdut.xa1.xopamp.firstp) v(xdut.xa1.cmfb) v(xdut.xa1.cm) v(xdut.xa1.xopamp.tail) v(xdut.xa1.xopamp.detect) v(xdut.xa1.zg) v(xdut.s1ip) v(xdut.s1vgip) v(xdut.xa1.xcmfb.tail) v(xdut.xa1.xcmfb.refd) v(xdut.xa1.xzbias.replica) v(xdut.xa1.xzbias.pdiode) v(xdut.ig1a) v(xdut.ic1a) v(xdut.xa1.xopamp.toppf) v(xdut.xa1.xopamp.topp1) v(xdut.xa1.xopamp.topp8) v(xdut.codeb0) v(xdut.xa1.xopamp.gate0)
.endc
.end
