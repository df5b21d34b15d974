kobringspine ring device noise testbench

* ============================================================================
* noise_ring.sp  Drain noise of ring stage devices at bias points of a cycle
* ============================================================================
* model/jitter.py appends one copy of every device of kbs_ring_stage for each
* bias point, with its four terminals held at the voltages read from the
* free-running ring, and a noiseless sum of the drain currents as output.
* The default sparse solver is kept, because KLU breaks the noise analysis.

