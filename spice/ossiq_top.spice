* ossiq_top: filter core and serial test controller

.include ../build/ossiq_ctrl.spice
.include ossiq_core.spice

.subckt ossiq_top vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ rst_n sclk sdi sload sdo pd

xcore vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 pd ossiq_core

xctrl rst_n sclk sdi sload sdo code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3
+ vdd vss ossiq_ctrl

* estimated wire loads, controller beside the bias end of the core
cwc0 code0 vss 40f
cwc1 code1 vss 40f
cwc2 code2 vss 40f
cwc3 code3 vss 40f
cwcb0 codeb0 vss 40f
cwcb1 codeb1 vss 40f
cwcb2 codeb2 vss 40f
cwcb3 codeb3 vss 40f
cwsh short vss 40f
cws0 sel0 vss 40f
cws1 sel1 vss 40f
cws2 sel2 vss 40f
cws3 sel3 vss 40f
.ends
