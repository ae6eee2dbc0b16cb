# CLOCK
# CLK is 200 kHz from the bench through an input pad.
set clk_period 5000.0
create_clock -name clk -period $clk_period [get_ports clk]
# Bench jitter through the pad, with room to spare at 5 us.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
# 5% on cell and net delays, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PAD INPUTS
# START, LEN, CHOP and RSTN come from pads and are held for whole cycles: the bench moves them
# no earlier than CLK's rise at the pins, since CLK comes through a pad of the same kind, and
# they have settled within a tenth of the period.
set pad_inputs [get_ports {start len[*] chop rstn}]
set_input_delay -clock clk -min 0.0 $pad_inputs
set_input_delay -clock clk -max 500.0 $pad_inputs
# The input pad's p2c edge into 24 to 100 fF is 0.1 to 0.3 ns in the slow IO Liberty.
set_input_transition 0.4 [get_ports {clk start len[*] chop rstn}]

# BIT STREAM
# BS changes only after p2d falls, at least about 20 ns after CLK's rise, and holds until at
# least about 20 ns after the next rise; it settles within tens of ns, bounded here by a
# tenth of the period.
set_input_delay -clock clk -min 20.0 [get_ports bs]
set_input_delay -clock clk -max 500.0 [get_ports bs]
# The comparator's SR latch is small and slow against a kit buffer.
set_input_transition 1.0 [get_ports bs]

# OUTPUTS INTO THE ANALOG
# int_rst, busy, done and inv drive sg13g2_buf_1 (2.1 fF at A) over up to 100 um of wire
# (0.17 fF/um): 20 fF. The analog takes them level-sensitive in the same cycle, so they must
# settle before p1 starts, about 20 ns after CLK's rise: 15 ns leaves the buffer's delay.
# inv passes a latch in qc_exc that opens only once p2d has fallen, later still.
set analog_outputs [get_ports {int_rst busy done inv}]
set_load 0.020 $analog_outputs
set_output_delay -clock clk -max [expr {$clk_period - 15.0}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# OUTPUTS TO PINS
# dout and dvalid go to pins that an output pad takes (25 fF at c2p in the slow IO Liberty)
# over the wire to the pad ring: 50 fF. The bench samples them on the next rise, after the
# pad's and the board's few ns and its own setup, bounded here at 100 ns.
set pin_outputs [get_ports {dout[*] dvalid}]
set_load 0.050 $pin_outputs
set_output_delay -clock clk -max 100.0 $pin_outputs
set_output_delay -clock clk -min 0.0 $pin_outputs
