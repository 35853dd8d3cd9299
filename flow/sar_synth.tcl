yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sar
if {[info exists ::env(SAR_OUT)]} { set out $::env(SAR_OUT) }
file mkdir $out

# the platform's own list, plus the larger flop and the clock gates
set avoid {-dont_use sg13g2_sighold -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

read_liberty -lib $liberty
read_slang rtl/sar.sv
hierarchy -check -top sar
synth -top sar -flatten -nofsm

dfflibmap -liberty $liberty {*}$avoid
opt
abc -liberty $liberty {*}$avoid
opt_clean

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sar_syn.v
write_json $out/sar_syn.json
