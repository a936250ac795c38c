# Trim and fuse control constraints

source /opt/signoff/sdc.tcl

# Trim clock, 250 kHz
set period 4000
create_clock -name tclk -period $period [get_ports clk]

# Derates on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets
# Every register acts on the falling edge of TCLK, half a period after the rising edge
# that the budgets count from. The comparator decides on the rising edge and holds DEC
# until the next one, so DEC gets a quarter period to settle. TRIM, PGM, RET and RST_N
# have no fixed phase to TCLK and get the same window. An edge outside it is taken one
# clock later by the TRIM, PGM or RET register or by the reset synchroniser.
set outside [at_mean_arrival tclk]
set inputs [get_ports {above trim pgm ret rst_n}]
set_input_delay {*}$outside -max [expr {0.25 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs

# The ladder and VOUT settle in the last 1.5 us before the comparator decides on the
# next rising edge, so the code and HALF must arrive within 0.5 us of the falling edge.
# The program lines get the same budget, which their fuses do not need.
set outputs [get_ports {code[*] half done pg[*]}]
set_output_delay {*}$outside -max [expr {0.375 * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# Static inputs
# The fuse bits and RDONE come from static latches of the read path, which settle
# once at power-up and then hold, and a rising POK reaches the registers only through
# the reset synchroniser. Their paths are false, and the zero budget only keeps every
# input constrained.
set static [get_ports {fuse[*] rdone pok}]
set_input_delay {*}$outside 0 $static
set_false_path -from $static

# Retention output
# reti follows RET through gates and switches analog modes over microseconds, so every path to it is false.
set retention [get_ports reti]
set_output_delay {*}$outside 0 $retention
set_false_path -to $retention
