* GUNSAR engine in co-simulation

* The deck defines the d_cosim model gunsar_engine_model with the compiled engine.
.subckt gunsar_logic CLK RST_N DOUT CONTINUOUS START CAL_REQ AVERAGE2 AVERAGE1 AVERAGE0
+ SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY

.model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.5n t_fall=0.5n)

* Inputs
Ain [CLK RST_N DOUT CONTINUOUS START CAL_REQ AVERAGE2 AVERAGE1 AVERAGE0]
+ [d_clk d_rst_n d_dout d_continuous d_start d_cal_req d_average2 d_average1 d_average0] logic_in

* Engine
Aengine [d_clk d_rst_n d_dout d_continuous d_start d_cal_req d_average2 d_average1 d_average0]
+ [d_sample d_track d_connect
+ d_upp8 d_upp7 d_upp6 d_upp5 d_upp4 d_upp3 d_upp2 d_upp1 d_upp0
+ d_upn8 d_upn7 d_upn6 d_upn5 d_upn4 d_upn3 d_upn2 d_upn1 d_upn0
+ d_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_centre d_standby] gunsar_engine_model

* Outputs, each into the input of a driver gate in the blocks
Aout [d_sample d_track d_connect
+ d_upp8 d_upp7 d_upp6 d_upp5 d_upp4 d_upp3 d_upp2 d_upp1 d_upp0
+ d_upn8 d_upn7 d_upn6 d_upn5 d_upn4 d_upn3 d_upn2 d_upn1 d_upn0
+ d_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_centre d_standby]
+ [SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY] logic_out

.ends gunsar_logic
