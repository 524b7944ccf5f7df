* whole macro in transient, trim code loaded by trim_ctrl
xdut rfin rfout vvar iref t0 t1 t2 t3 t4 g0 g1 g2 g3 g4 vdd vddhv 0 comshift

* supplies
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}

* tone from 50 ohm with a stepped amplitude, next stage 50 ohm with 100 fF
vamplitude amplitude 0 pwl(@amplitude_pwl@)
btone tone 0 v = v(amplitude) * sin(2 * pi * 2.44e9 * time)
rsource tone rfin 50
rload rfout 0 50
cnext rfout 0 100f

* step grid
* A corner every fine step where a tone is measured: ngspice takes a time point at each corner,
* so the step stays fine there while it may grow elsewhere. The source drives nothing.
vgrid grid 0 pwl(@grid_pwl@)
rgrid grid 0 1meg

* phase control steps and bias
vvarsource vvar_src 0 pwl(@vvar_pwl@)
rvvar vvar_src vvar 1k
iiref 0 iref 20u
riref iref 0 1meg
ciref iref 0 0.5p

* serial interface through 1 kohm, 100 ps edges
vsclk sclk_src 0 pwl(@sclk_pwl@)
vsdi sdi_src 0 pwl(@sdi_pwl@)
vsupd supd_src 0 pwl(@supd_pwl@)
vrstn rstn_src 0 pwl(@rstn_pwl@)
rsclk sclk_src sclk 1k
rsdi sdi_src sdi 1k
rsupd supd_src supd 1k
rrstn rstn_src rst_n 1k
csclk sclk 0 5f
csdi sdi 0 5f
csupd supd 0 5f
crstn rst_n 0 5f

* trim_ctrl in Icarus, bridges with explicit delays
* The input bridge has one threshold. With a band between in_low and in_high it hands Icarus
* an unknown level on every edge, and the register then shifts on the falling SCLK edge too.
.model trim_logic d_cosim simulation="ivlng" sim_args=["@logic_image@"]
.model to_logic adc_bridge in_low=@logic_threshold@ in_high=@logic_threshold@ rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high=@logic_high@ t_rise=100p t_fall=100p input_load=1f
alogicin [sclk sdi supd rst_n] [d_sclk d_sdi d_supd d_rstn] to_logic
alogic [d_sclk d_sdi d_supd d_rstn] [d_t4 d_t3 d_t2 d_t1 d_t0 d_g4 d_g3 d_g2 d_g1 d_g0 d_sdo] trim_logic
alogicout [d_t4 d_t3 d_t2 d_t1 d_t0 d_g4 d_g3 d_g2 d_g1 d_g0 d_sdo] [t4 t3 t2 t1 t0 g4 g3 g2 g1 g0 sdo] from_logic
