* wisgm top level
.subckt wisgm vdd vccd vss inp inm outp outm vocm bias_en cmfb_en out_en bias_ok

* ENABLE LEVEL SHIFTERS
xshift_bias vccd vdd vss bias_en bias_en_hv bias_en_hvb level_shifter
xshift_cmfb vccd vdd vss cmfb_en cmfb_en_hv cmfb_en_hvb level_shifter
xshift_out vccd vdd vss out_en out_en_hv out_en_hvb level_shifter

* BIAS
xbias vdd vccd vss bias_en_hv bias_en_hvb nb pb bias_ok bias

* INPUT STAGE AND SUMMING CIRCUIT
xinput vdd vss inp inm nb pb ftp ftm fbp fbm input_stage
xsumming vdd vss nb pb cmp cmn out_en_hv out_en_hvb ftp ftm fbp fbm gpp gpm gnp gnm summing

* OUTPUT STAGES
xoutp vdd vss nb pb out_en_hv out_en_hvb gpp gnp ftp fbp outp output_stage
xoutm vdd vss nb pb out_en_hv out_en_hvb gpm gnm ftm fbm outm output_stage

* COMMON-MODE FEEDBACK
xcmfb vdd vss nb pb cmfb_en_hv cmfb_en_hvb out_en_hv out_en_hvb outp outm vocm cmp cmn cmfb

.ends wisgm
