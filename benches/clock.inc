* ---------------------------------------------------------------------------
* clock.inc      running bench clock and its co-simulation breakpoints
* ---------------------------------------------------------------------------
* The including deck sets t_edge.

* Every corner of these sources is a breakpoint that bounds the step, so the
* decks set no maximum step below 1 ns and let the edges set it.
vclk    clk_a   0  pulse(0 {vdd} 1.25n {t_edge} {t_edge} {t_half-t_edge} {2*t_half})

* co-simulation breakpoints
* ngspice can take back a step that the co-simulated sequencer has already run
* past, which Icarus stops on as a time reversal. A breakpoint 20 ps after each
* clock event keeps that step shorter than the sequencer's 50 ps output delay.
* The source is a triangle, so that it adds one more corner a half tick and no
* corner 1 ps from another, which would force sub-picosecond steps.
vbreak  cosim_bp 0 pulse(0 1 {t_half+t_edge/2+30p} {t_half/2} {t_half/2} 0 {t_half})
rbreak  cosim_bp 0 1meg
