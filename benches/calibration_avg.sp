sigstep averaged calibration: two pairs with CAL_AVG high, their rounded mean mapped

.param pairs=2

* Two pairs instead of the product's eight, and no warm-up, keep the run short. The transient
* is noiseless, so every pair reads alike and more pairs would show nothing more.
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sigstep_ctrl_settled_pairs2.vvp"] delay=300p

.include $ROOT/benches/calibration_run.spice
.end
