Reference path and mux noise at bias points of the injected edge
.include header.spice
.include cells.spice
.include probe.spice
.include benches/noise_edge_circuit.sp
.include edge.spice
.include sweeps.spice

* Each switching net is held at its level by a source (edge.spice), and the summed current of
* the held nets is sensed as a voltage. The solver options come with each run. The 100 GOhm
* shunts are needed at ff_m40c, where 1 TOhm left the first bias point without an operating point.
.options abstol=1e-10 vntol=1e-5 rshunt=1e11
.end
