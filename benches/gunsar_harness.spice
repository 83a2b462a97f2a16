* GUNSAR whole-circuit harness

* The deck supplies AVDD_SRC, VINP_SRC and VINN_SRC, and drives the mode pins CONTINUOUS, START,
* CAL_REQ and AVERAGE2 to AVERAGE0, most decks through gunsar_continuous.spice.
.include spice/gunsar_top.spice
.include benches/gunsar_logic.spice

.param t_rel=230n

* Skip devices whose terminals have not moved since the last iteration
* Most switches of the DAC and the trim cells sit still between clock edges, and bypass saves
* about a sixth of the CPU time without moving a code.
.option bypass=1

* Supply, reference and bias current
Ravdd AVDD_SRC AVDD 0.2
Vref VREF_SRC 0 1.2
Rref VREF_SRC VREF 20
Iref 0 IREF 10u

* Inputs through their source resistance
Rinp VINP_SRC VINP 100
Rinn VINN_SRC VINN 100

* Clock and reset with real edges
Vclk CLK_SRC 0 pulse(0 {dvdd} 10n 1n 1n 30.25n 62.5n)
Rclk CLK_SRC CLK 50
Vrst RST_SRC 0 pwl(0 0 {t_rel} 0 {t_rel+1n} {dvdd})
Rrst RST_SRC RST_N 50

* Macro and engine
Xadc VINP VINN VREF IREF CLK SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY DOUT AVDD 0 gunsar_top
Xlogic CLK RST_N DOUT CONTINUOUS START CAL_REQ AVERAGE2 AVERAGE1 AVERAGE0 SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY gunsar_logic
