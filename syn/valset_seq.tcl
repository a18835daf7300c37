# valset_seq synthesis to sg13g2_stdcell
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQ_OUT)
set run $::env(SEQ_RUN)

# cells with no logic function, or kept for their delay
set dont_use {sg13g2_dlygate* sg13g2_sighold sg13g2_antennanp sg13g2_slgcp* sg13g2_lgcp* sg13g2_ebufn* sg13g2_einvn* sg13g2_sdf*}
set du {}
foreach c $dont_use { lappend du -dont_use $c }

read_liberty -lib $lib
read_slang rtl/valset_seq.sv --top valset_seq
hierarchy -check -top valset_seq
synth -top valset_seq -flatten
dfflibmap -liberty $lib {*}$du
abc -liberty $lib {*}$du
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -q -o $run/valset_seq.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out.v
