dynamic node dip at a CLK rise after a held 1, second simulation of the loop's dip
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25

* CLK rises at 2 and 7 ns and falls at 4.5 ns. The first data pin is high from 1 to
* 5.5 ns and the others stay where Y follows it, so Y rises at 2 ns, is held through
* precharge and falls at 7 ns.
VCLK clk 0 PWL(0 0 1.995n 0 2.005n 3.3 4.495n 3.3 4.505n 0 6.995n 0 7.005n 3.3)
VA a 0 PWL(0 0 0.995n 0 1.005n 3.3 5.495n 3.3 5.505n 0)
VDD vdd 0 3.3
X1 {PORTS} vdd 0 {CELL}
C1 y 0 100f

.tran 5p 9n
.meas tran dyn_low MIN v(x1.dyn) FROM=7n TO=9n
.meas tran dip_pct PARAM='(3.3 - dyn_low)/3.3*100'
.end
