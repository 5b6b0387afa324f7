# mdll_ctrl constraints (ps, fF)
current_design mdll_ctrl

set period 3200.0

# REF domain
# clk is REFD after the core's buffer, so every input launched by a REF edge counts from it.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 20.0 [get_clocks clk]
set_clock_transition 20.0 [get_clocks clk]

# Prescaler carry domain
# CARRY rises once every 16 ring cycles. The period is 16 cycles at 11.25 GHz, the highest rate
# at which the divider bench toggles.
set carry_period 1422.0
create_clock -name carry -period $carry_period [get_ports CARRY]
set_clock_uncertainty 20.0 [get_clocks carry]
set_clock_transition 20.0 [get_clocks carry]

# Drive and load at the analog boundary
# Every input is driven through a kit buffer, and every output drives kit inverters and wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4.0 [all_outputs]

# Sampler decisions
# The ipd retimes EARLY and SLIP on REFD's falling edge, which leads clk's by at most the clock
# buffer, taken as 100 ps. A tenth of the period covers the retiming flop and its wire, and the
# slow resolution of a sampler near its split stays inside the ipd.
set_input_delay -clock clk -clock_fall -max [expr {0.10 * $period}] [get_ports {EARLY SLIP}]
set_input_delay -clock clk -clock_fall -min -100.0 [get_ports {EARLY SLIP}]

# DIV follows the replaced ring edge, which the loop holds on REFD within the trim range
set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports DIV]
set_input_delay -clock clk -min -100.0 [get_ports DIV]

# Prescaler count
# Q is read three REF cycles after CNT_EN stops the count on a ring edge, so it is still when
# sampled. Half the period is allowed, as no bench gives its settling.
set_input_delay -clock clk -max [expr {0.50 * $period}] [get_ports {Q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {Q[*]}]

# Register port and reset
# The host drives addr, wdata, we and rst_n from its own REF-domain flip-flops and samples rdata
# and the status bits on the next edge, with 40 % of the period on each side. Its clock is
# taken at the clk port, without this block's tree, which is the harder case for hold.
set host_ports [get_ports {addr[*] wdata[*] we rst_n}]
set_input_delay -clock clk -max [expr {0.40 * $period}] $host_ports
set_input_delay -clock clk -min 0.0 $host_ports
set status_ports [get_ports {rdata[*] LOCKED LOL CAL_FAIL}]
set_output_delay -clock clk -max [expr {0.40 * $period}] $status_ports
set_output_delay -clock clk -min 0.0 $status_ports

# Codes and modes to the analog blocks
# selgen samples INJ_EN, SKIP and FORCE with the divider's mod pulse, taken as up to two ring
# cycles at 2.5 GHz (800 ps) ahead of the next REF edge. Every analog output is held to that
# quarter period, which also covers NSEL at the divider and CNT_EN at the prescaler.
set analog_ports [get_ports {BAND[*] TRIM[*] SDLY[*] PDAC[*] NSEL[*] INJ_EN SKIP FORCE GCALUP GCALDN
                             CNT_EN ACQ PRESET CP_EN BIAS_EN}]
set_output_delay -clock clk -max [expr {0.25 * $period}] $analog_ports
set_output_delay -clock clk -min 0.0 $analog_ports

# Gray handover from the carry domain
# The count is Gray coded and synchronised by two flip-flops, so its bits must reach the first
# stage within one carry period of each other. Hold does not apply across the crossing.
set_max_delay -ignore_clock_latency $carry_period -from [get_clocks carry] -to [get_clocks clk]
set_false_path -hold -from [get_clocks carry] -to [get_clocks clk]

# Reset release in the carry domain
# The prescaler is stopped while rst_n is low, so no CARRY edge meets the release. The bound
# keeps the reset net within one carry period of its arrival at the port.
set_max_delay -ignore_clock_latency [expr {0.40 * $period + $carry_period}] \
  -from [get_ports rst_n] -to [get_clocks carry]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks carry]

# Sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
