# Power of the routed logic at 800 MHz operation, typical library (tt, 25 C, 1.80 V), nominal
# extraction, with the switching activity of a locked model run (flow/power_top.sv, N = 16).
# Clocks at their operating frequencies, not the timing maxima: CK 800 MHz, so PSC = CK/8 =
# 100 MHz, FCLK = CK/16 = 50 MHz, REF 50 MHz. Environment: SECAL_OUT, SECAL_VCD, TT_LIB_FILES.
foreach lib $::env(TT_LIB_FILES) { read_liberty $lib }
read_db $::env(SECAL_OUT)/final_named.odb
create_clock -name REF  -period 20.0 [get_ports ref_clk]
create_clock -name PSC  -period 10.0 [get_ports psc]
create_clock -name FCLK -period 20.0 [get_ports fclk]
set_propagated_clock [all_clocks]
read_spef $::env(SECAL_OUT)/tt.spef
read_vcd -scope flow_power_top/gl $::env(SECAL_VCD)
puts "secal activity"
report_activity_annotation
puts "secal power"
report_power -digits 6
