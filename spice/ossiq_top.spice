* ossiq_top: filter core, serial test controller and tuning replica

.include ../build/ossiq_ctrl.spice
.include ossiq_core.spice

.subckt ossiq_top vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ rst_n sclk sdi sload sdo pd refclk

xcore vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 pd ossiq_core

xctrl rst_n sclk sdi sload sdo refclk pd rclk ren trial0 trial1 trial2 trial3 trialb0 trialb1 trialb2 trialb3
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 vdd vss ossiq_ctrl

xreplica ren trial0 trial1 trial2 trial3 trialb0 trialb1 trialb2 trialb3 rclk vdd vss ossiq_replica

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

* replica beside the controller
cwren ren vss 20f
cwrclk rclk vss 20f
cwt0 trial0 vss 20f
cwt1 trial1 vss 20f
cwt2 trial2 vss 20f
cwt3 trial3 vss 20f
cwtb0 trialb0 vss 20f
cwtb1 trialb1 vss 20f
cwtb2 trialb2 vss 20f
cwtb3 trialb3 vss 20f
.ends
