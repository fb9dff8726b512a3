Characterisation
================

The characteriser is not written yet. This note fixes the rules that it must
follow, so that the Liberty files and the Verilog delays agree with what
signoff simulates again. No run stands behind its figures, which are
calculated from the sinusoid VPC = VDD/2 (1 - cos wt).

VPC is the clock pin. A P cell is characterised as a flip-flop clocked on the
rising VPC and an N cell on the falling VPC. Every run works on the netlist
that ``signoff extract`` writes, with one ngspice thread, at the two corners
of the specification.

Thresholds
----------

Output rails never reach 10% or 90% of the supply, so slews are measured
between 40% and 60% and delays at 50%, at both corners. On that basis the
transition of the sinusoidal VPC is 0.0641 T, which is 320 ps at 200 MHz.
The Liberty header and ``[models] waveform`` state the same thresholds and the
same half period of the sinusoid, so signoff repeats our runs.

Tables
------

Delay and slew tables are indexed by the VPC transition and the output load,
on a 3 by 3 grid inside each corner's working frequency range.

Setup and hold are tables against the VPC transition at the same three
points, never one number for each input pair. A gate stops reading its inputs
at a fixed VPC voltage, which is a fixed phase of the sinusoid, so its
distance from the 50% crossing grows with the period. A P gate at 1.2 V that
decides at VPC = 0.8 V does so where 0.6 (1 - cos wt) = 0.8, at 0.304 T, which
is 0.054 T after the rising crossing: 0.27 ns at 200 MHz and 0.54 ns at
100 MHz. A single hold value taken at 200 MHz would pass an
input that changes 0.4 ns after the edge at 100 MHz, before the gate has
decided.

Each constraint is found by a bisection with a fixed number of steps. Every
step starts from an operating state saved at the frequency of its grid point,
and one constraint is simulated again at each end of the range to show that
the table holds there.

Internal power is taken from VDD, VSS, VBP and VBN only, as signoff's arcs
check measures it. The energy per cycle of the study also integrates VPC.
