* DDCC model parameters at tt

* Copied from the parameters.sp that benches/model.tcl writes in the run folder of make model-records
* at tt (extracted DDCC, 0.6 V, 27 C, fitted at 151.40 Hz, noise included). Run that again to renew
* them, and use them only in a deck that fits none of its own.
.param ddcc_x_resistance=30282.590830606754
.param ddcc_x_inductance=167.3395558077744
.param ddcc_gain_y1=0.9706784306597381
.param ddcc_gain_y2=1.0021100954246682
.param ddcc_pole_hz=2484.0995518211225
.param ddcc_z_gain=0.9960111472931006
.param ddcc_z_residual_capacitance=2.373399381277209e-12
.param ddcc_z_y1_capacitance=-3.048174702180515e-12
.param ddcc_z_resistance=1633819903.9628415
.param ddcc_z_capacitance=1.2234630051511673e-11
.param ddcc_cmfb_conductance=5.23631444e-8
.param ddcc_c_y1=5.020995140495724e-12
.param ddcc_c_y2_y1=2.7085714868058744e-13
.param ddcc_c_y2=8.451986227981719e-12
.param ddcc_c_y1_y2=4.729483001698943e-17
.param ddcc_follower_white=1.0140025265154023e-11
.param ddcc_follower_flicker=8.100652387367703e-10
.param ddcc_follower_exponent=1.396739840559701
.param ddcc_z_white=4.001307731871757e-26
.param ddcc_z_flicker=1.1319670647932952e-24
.param ddcc_z_exponent=1.032136785089678
.param ddcc_limit_low=9.29593722e-02
.param ddcc_limit_high=5.18959376e-01
