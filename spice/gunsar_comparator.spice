* gunsar comparator
.subckt gunsar_comparator INP INN CLK EN STANDBY TRIMP TRIMN ITAIL DOUT AVDD VSS

* tail reference and mirror
* Eight units of the diode's own size give 8 x ITAIL. W = 40, L = 2 holds the mirror within
* about 5 % over the corners although the tail sees only 0.3 V at the slow corner.
XDIODE ITAIL ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL1 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL2 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL3 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL4 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL5 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL6 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL7 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTAIL8 TAILSW ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* tail switch, open in standby
* It sits on the drain side, so the mirror's gate line keeps its level and only the drains
* move at a wake. The units' channel charge kicks the line by 16 mV at slow and 25 mV at
* typical for a moment, and it is within 0.3 mV 100 ns after the release, so it needs no
* charge balance like the one in the trim block. Sixteen 5 um fingers drop 8 mV at 80 uA
* at the slow corner (wake bench with the gate lines saved, 25 December 2026).
XSLEEP TAIL SLEEP TAILSW AVDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* preamplifier input pair
* Four 45 um devices a side give gm = 0.65 mS at 40 uA. L = 0.5 rather than 0.35 because
* the pair's output resistance would otherwise hold the gain below 4.
* Each device is drawn as four fingers with shared drains, which halves the drain junction
* on the outputs and keeps the output pole under 1 ns at the slow corner with the trim load.
XINP1 TRIMN INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINP2 TRIMN INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINP3 TRIMN INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINP4 TRIMN INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINN1 TRIMP INN TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINN2 TRIMP INN TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINN3 TRIMP INN TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49
XINN4 TRIMP INN TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=4 ad=6.53 as=9.79 pd=23.66 ps=35.49

* preamplifier loads
* About 11 kOhm to VSS. The output common mode then follows current alone, not AVDD, and
* stays low enough for the PMOS latch input and for the trim cells at the slow corner.
XLOADP TRIMP VSS VSS sky130_fd_pr__res_high_po_0p69 l=22
XLOADN TRIMN VSS VSS sky130_fd_pr__res_high_po_0p69 l=22

* standby buffer
* STANDBY comes from the logic at DVDD levels. Minimum gates, since SLEEP drives only the
* tail switch gate (0.1 pF), which needs no sharp edge.
XAWAKEP AWAKE STANDBY AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAWAKEN AWAKE STANDBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLEEPP SLEEP AWAKE AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSLEEPN SLEEP AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch clock
* FIRE is CLK AND EN. Minimum gates suffice, since FIREB drives only about 10 fF.
XNANDP1 FIRE0 CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDP2 FIRE0 EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDN1 FIRE0 CLK NANDMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDN2 NANDMID EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIREP FIRE FIRE0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFIREN FIRE FIRE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIREBP FIREB FIRE AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFIREBN FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative latch
* The preamp output sits near 0.75 V, too low for an NMOS input at the slow corner, so the
* latch is a StrongARM with PMOS inputs that resets its nodes to VSS while FIREB is high.
* The input pair is W = 4, L = 0.35 LVT for about 250 mV of overdrive at the slow corner
* with a small load on the preamp. The cross-coupled PMOS are LVT because a regular PMOS
* would need the internal nodes above 1.1 V at the slow corner before regeneration starts.
XLTAIL LTAIL FIREB AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLINA LXA TRIMN LTAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLINB LXB TRIMP LTAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPA LOUTA LOUTB LXA AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB LOUTB LOUTA LXB AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNA LOUTA LOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB LOUTB LOUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch reset, minimum width
* The tail is reset too, so that every firing starts from the same state. Left floating, it
* sat at a level that depended on the time since the last firing, which differs between
* calibration (one firing in four clocks) and conversion (one every clock).
XRXA LXA FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXB LXB FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XROA LOUTA FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XROB LOUTB FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRTAIL LTAIL FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR set-reset latch
* LOUTA rises when INP > INN and sets Q. Both latch outputs are low in reset, which holds Q.
* The series PMOS are 4x the NMOS to balance the stack at the slow corner.
XQP1 QMID LOUTB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP2 Q QB QMID AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN1 Q LOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQBP1 QBMID LOUTA AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBP2 QB Q QBMID AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBN1 QB LOUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
* The last stage drives a logic input plus about 20 fF of wire.
XBUFP QN Q AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUFN QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOUTP DOUT QN AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTN DOUT QN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gunsar_comparator
