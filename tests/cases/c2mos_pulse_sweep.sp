* c2mos_latp: the least CLK pulse that writes Q_N, swept over a fixed list of widths, apart from char
* The latch opens on CLK high. It is closed in 50 ps with Q_N at the other level, D turns to the
* written level, and a CLK pulse of 2.5074 ns slew (ramps of L = 4.179 ns) opens it. The pulse's
* 50% points lie w apart; where its ramps overlap (w < L) they are summed, a trapezoid of peak
* vdd w / L, so for w under L / 2 it never reaches 50% and w is only the ramps' spacing.
* CLK_N is vdd less CLK. Each run prints w, the written level and Q_N at the end; a run writes
* when Q_N ends within 10% of vdd of the written rail. python3 tests/cases/pulse_sweep.py runs it
* with the kit's models, vdd and temperature (benches.sim) and puts in NETLIST and WIDTHS.
.include NETLIST
.param slew=2.5074n
.param L={slew/0.6}
.param w=2n written=1
.param t1=6n
xdut d clk clk_n q_n vdd 0 c2mos_latp
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 {vdd} 0.3n {vdd} 0.3833n 0 {t1-L/2} 0 {t1-L/2+min(w,L)} {vdd*min(w,L)/L} {t1-L/2+max(w,L)} {vdd*min(w,L)/L} {t1+w+L/2} 0)
bclkn clk_n 0 v=vdd-v(clk)
* Q_N written high takes D low
vd d 0 pwl(0 {vdd*written} 2.3n {vdd*written} 2.3833n {vdd*(1-written)})
cload q_n 0 1f
.option method=gear reltol=1e-4
.control
foreach level 1 0
  foreach width WIDTHS
    alterparam written = $level
    alterparam w = $width
    reset
    tran 10p 16n 0 20p
    let ends = v(q_n)[length(v(q_n)) - 1]
    echo "pulse $width $level $&ends"
    destroy all
  end
end
quit
.endc
