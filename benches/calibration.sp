sigstep calibration: measurement, mapped code, residual gain ratio from node voltages

.param pairs=1

* The bench starts from its operating point, so the controller is built without the four
* warm-up conversions that a cold start needs. The converter bench covers the cold start.
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sigstep_ctrl_settled.vvp"] delay=300p

.include $ROOT/benches/calibration_run.spice
.end
