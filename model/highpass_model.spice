* ----------------------------------------------------------------------------
* highpass_model.spice    model card of the Verilog-A filter model
* ----------------------------------------------------------------------------

* The hp_* parameters come from the block testbenches of the model bench at
* one corner (model_parameters.spice in its run folder). hp_tc1 and hp_tc2
* are set by the deck itself: 0 where the model is compared with ngspice,
* which drops the resistor coefficient, and the coefficients that the kit's
* sky130.lib.spice simulates, or the card value as a bound, for a silicon
* estimate.

.model highpass_model highpass
+ cap_a={hp_cap_a}            cap_b={hp_cap_b}
+ rhalf={hp_rhalf}            kf_a={hp_kf_a}            kf_b={hp_kf_b}
+ ns={hp_ns}                  tune_quad={hp_tune_quad}  rf={hp_rf}
+ tc1={hp_tc1}                tc2={hp_tc2}
+ i_sat={hp_i_sat}            clip_order={hp_clip_order}
+ gain_in={hp_gain_in}
+ mirror_out={hp_mirror_out}  mirror_ca={hp_mirror_ca}  mirror_cb={hp_mirror_cb}
+ f_upper={hp_f_upper}          s_bias={hp_s_bias}        s_share={hp_s_share}
+ v_in={hp_v_in}              in_bias={hp_in_bias}      in_slope={hp_in_slope}     c_in={hp_c_in}
+ noise_s_white={hp_noise_s_white}        noise_s_flicker={hp_noise_s_flicker}        noise_s_slope={hp_noise_s_slope}
+ noise_ca_white={hp_noise_ca_white}      noise_ca_flicker={hp_noise_ca_flicker}      noise_ca_slope={hp_noise_ca_slope}
+ noise_cb_white={hp_noise_cb_white}      noise_cb_flicker={hp_noise_cb_flicker}      noise_cb_slope={hp_noise_cb_slope}
+ noise_out_white={hp_noise_out_white}    noise_out_flicker={hp_noise_out_flicker}    noise_out_slope={hp_noise_out_slope}
+ noise_a_white={hp_noise_a_white}        noise_a_flicker={hp_noise_a_flicker}        noise_a_slope={hp_noise_a_slope}
+ noise_b_white={hp_noise_b_white}        noise_b_flicker={hp_noise_b_flicker}        noise_b_slope={hp_noise_b_slope}
+ noise_line_white={hp_noise_line_white}  noise_line_flicker={hp_noise_line_flicker}  noise_line_slope={hp_noise_line_slope}
+ line_s={hp_line_s}  line_ca={hp_line_ca}  line_cb={hp_line_cb}  line_out={hp_line_out}
+ idd={hp_idd}                idd_off={hp_idd_off}
+ v_half={hp_v_half}          v_knee={hp_v_knee}
+ i_junction={hp_i_junction}  v_junction={hp_v_junction}
+ i_ref={hp_i_ref}            v_ref={hp_v_ref}          ref_slope={hp_ref_slope}
