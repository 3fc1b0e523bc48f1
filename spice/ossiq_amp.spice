.subckt ossiq_amp inp inn outp outn vcm ibg1 ibg2 ibc1 ibc2 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss
xopamp inp inn outp outn cmfb cm zg ibg1 ibc1 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd vdd vss ossiq_opamp
xcmfb outp outn vcm cmfb cm ibg2 pd pdb vdd vss ossiq_cmfb
xzbias zg ibc2 vdd vss ossiq_zbias
.ends ossiq_amp

.subckt ossiq_amp_bq inp inn outp outn vcm ibg1 ibg2 ibc1 ibc2 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss
xopamp inp inn outp outn cmfb cm zg ibg1 ibc1 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd vdd vss ossiq_opamp_bq
xcmfb outp outn vcm cmfb cm ibg2 pd pdb vdd vss ossiq_cmfb
xzbias zg ibc2 vdd vss ossiq_zbias
.ends ossiq_amp_bq
