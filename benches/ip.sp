.include ../cells/essgmf.sp
.include ../cells/essgmf_core.sp
.include ../cells/biquad_a.sp
.include ../cells/biquad_b.sp
.include ../cells/integ_a1.sp
.include ../cells/integ_a2.sp
.include ../cells/integ_b1.sp
.include ../cells/integ_b2.sp
.include ../cells/gm_cell.sp
.include ../cells/cmfb.sp
.include ../cells/qfg_switch.sp
.include ../cells/bias.sp
