* GUNSAR top level

.subckt gunsar_top VINP VINN VREF IREF CLK SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE DOUT AVDD VSS

* Capacitor DAC, both sides
Xdac VINP VINN VREF VCM TOPP TOPN SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 AVDD VSS gunsar_cdac

* Comparator, positive input on the N top plate
Xcmp TOPN TOPP CLK EN TRIMP TRIMN ITAIL DOUT AVDD VSS gunsar_comparator

* Offset trim into the preamplifier outputs
Xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE ITRIM TRIMP TRIMN AVDD VSS gunsar_trim

* Bias and common mode
Xbias IREF VREF VCM ITAIL ITRIM AVDD VSS gunsar_bias

* Estimated wire loads between the blocks
Cw_topp TOPP VSS 20f
Cw_topn TOPN VSS 20f
Cw_vcm VCM VSS 30f
Cw_trimp TRIMP VSS 10f
Cw_trimn TRIMN VSS 10f
Cw_clk CLK VSS 15f
Cw_dout DOUT VSS 10f

.ends gunsar_top
