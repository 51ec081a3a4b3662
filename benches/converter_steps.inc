* STEP CONTROL
* Bench-only sources on nodes of their own, touching no circuit node. Their corners put
* breakpoints at 2, 6, 14, 30, 62, 126, 254 and 510 ns after every clock edge, and
* ngspice restarts its step small at every breakpoint, so each switching event is
* entered with a short step. A long step into such an event can make the Newton solve
* diverge, because the kit's MOS model through OSDI has no voltage limiting.
vstep_early step_early 0 pulse(0 1 2n 4n 16n 8n 25u)
rstep_early step_early 0 1g
vstep_late step_late 0 pulse(0 1 62n 64n 256n 128n 25u)
rstep_late step_late 0 1g

* Breakpoints alone left steps of 12 to 24 ns while the late phase rose at the slow corners. A
* smooth waveform on a bench-only capacitor bounds the step to 2 to 4 ns through the supply
* ramp and from 30 ns to 450 ns after every clock edge. It acts through the truncation error of
* its capacitor, so the integration order is kept. A 7 ns bound still let one solve diverge at
* ss_cold. At ss_hot the late phases rise up to 280 ns after the clock edge (clock generator
* bench) and the integrators slew for about 150 ns after that; a window that ended at 330 ns
* let a solve diverge there on the drawn leaves.
.func since_edge() {time - 25u - 25u * floor((time - 25u) / 25u)}
.func pace_window() {1 / (1 + exp((time - 22u) / 0.2u)) + exp(-pow((since_edge() - 240n) / 210n, 4))}
bpace pace 0 v = sin(6.2831853 * time / 50n) * pace_window()
cpace pace 0 10f
rpace pace 0 1g
