read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_ROUTED)/6_final.v
link_design essgmf_seq
read_sdc $::env(SEQ_ROUTED)/6_final.sdc
read_spef $::env(SEQ_ROUTED)/6_final.spef
read_vcd -scope seq_power_tb/dut seq_power.vcd

puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
puts "== end"
