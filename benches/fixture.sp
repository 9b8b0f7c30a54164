* REFERENCE MIRROR
* kit pMOS mirror from an ideal 10 uA sink, so iref has a real compliance
.subckt ref_mirror vdd iref
iset dref 0 10u
xd dref dref vdd vdd sg13_lv_pmos w=4u l=2u
xo iref dref vdd vdd sg13_lv_pmos w=4u l=2u
.ends ref_mirror

* INPUT SOURCE
* 1 kOhm per side around the IP's own vcm, buffered as the stage ahead would
.subckt input_source vcm inp inn sigp sign
ebuf cm 0 vcm 0 1
ep srcp cm sigp 0 1
en srcn cm sign 0 1
rp srcp inp 1k
rn srcn inn 1k
.ends input_source
