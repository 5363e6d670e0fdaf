* ---------------------------------------------------------------------------
* clock.inc      running bench clock and its co-simulation breakpoints
* ---------------------------------------------------------------------------
* The including deck sets t_edge.

vclk    clk_a   0  pulse(0 {vdd} 1.25n {t_edge} {t_edge} {t_half-t_edge} {2*t_half})

* co-simulation breakpoints
* ngspice can take back a step that the co-simulated sequencer has already run
* past, which Icarus stops on as a time reversal. A breakpoint 20 ps after each
* clock event keeps that step shorter than the sequencer's 50 ps output delay.
vbreak  cosim_bp 0 pulse(0 1 {t_half+t_edge/2+30p} 1p 1p {t_half/2} {t_half})
rbreak  cosim_bp 0 1meg
