prism_comparator decision time at 0.16 mV overdrive, both polarities, and VDD current at 24 MHz
* Four gated decisions on a 24 MHz clock (rising edges t_k = 10 ns + k * 41.667 ns):
*   k = 1, 2   INP = INN - 10 mV    puts OUT low (defined start)
*   k = 9      INP = INN + 0.16 mV  OUT rises: measured (settled for 20 tau of 1 kOhm * 13 pF)
*   k = 11     INP = INN + 10 mV    OUT held high
*   k = 18     INP = INN - 0.16 mV  OUT falls: measured
*   k = 20..27 free-running 24 MHz with INP toggling +-10 mV: average VDD current of the comparator
* Two more comparators meet the conversion's own case, 0.16 mV one bit cycle after an opposite residue
* as large as the MSB step, delivered by a capacitive step on a floating TOP (edges k = 2 and k = 3):
*   XDUTU  k = 2 at INN - 190 mV, step +190 mV at k + 0.5, k = 3 at INN + 0.16 mV: OUT rises, measured
*   XDUTD  k = 2 at INN + 190 mV, step -190 mV at k + 0.5, k = 3 at INN - 0.16 mV: OUT falls, measured
.include $ROOT/spice/prism_comparator.spice
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_refdrv_net.spice

* SUPPLIES: the comparator on its own source so that ivdd_ua is its current alone
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* BIAS: the project's bias block from the 1.4 V bench reference through 100 Ohm
VR14 vr14s 0 1.4
RR14 vr14s vr14 100
XBIAS vr14 ibias ibt ibm ibb vddl 0 prism_bias
* the buffers' sinks are not used here: tie them to VDD
RBT ibt vddl 1k
RBM ibm vddl 1k
RBB ibb vddl 1k

* INN: VREFMC, 2 pF at the end of the comparator's own line from PADM, as in the circuit. The buffer
* is a source of 1 Ohm, its closed-loop output resistance. Above the pad's 80 kHz corner PADM is held by
* the bond wire and 100 nF, not by the buffer. Each comparator has a line and a pad of its own.
VINN vrefm 0 0.9
VOUTT outt 0 1.3
VOUTB outb 0 0.5
RBUFM vrefm outm 1
XNET outt outm outb padt padm padb vreft vrefb inn 0 prism_refdrv_net
LPM padm em1 1n
RPM em1 em2 50m
CPM em2 0 100n

* INP: TOP, a 13 pF node fed through 1 kOhm from INN's level plus the overdrive
VINP0 vinp0 0 0.9
VINPD vinps vinp0 PWL(0.000n -10m 118.333n -10m 119.333n 0.16m 410.000n 0.16m 411.000n 10m 493.333n 10m
+ 494.333n -0.16m 785.000n -0.16m 786.000n 10m 826.667n 10m 827.667n -10m 868.333n -10m 869.333n 10m
+ 910.000n 10m 911.000n -10m 951.667n -10m 952.667n 10m 993.333n 10m 994.333n -10m 1035.000n -10m
+ 1036.000n 10m 1076.667n 10m 1077.667n -10m 1118.333n -10m 1119.333n 10m 1160.000n 10m 1161.000n -10m)
RINP vinps inp 1k
CINP inp 0 13p

* CLOCK: 24 MHz bench clock with 0.2 ns edges ANDed with the enable in a kit gate
VCK ck24 0 PULSE(0 {vdd} 10n 0.2n 0.2n 20.633n 41.6667n)
VEN en 0 PWL(0.000n 0 46.667n 0 46.867n {vdd} 119.333n {vdd} 119.533n 0 380.000n 0 380.200n {vdd}
+ 411.000n {vdd} 411.200n 0 463.333n 0 463.533n {vdd} 494.333n {vdd} 494.533n 0 755.000n 0 755.200n {vdd}
+ 786.000n {vdd} 786.200n 0 838.333n 0 838.533n {vdd})
XAND ck24 en 0 0 vddl vddl clk sky130_fd_sc_hd__and2_2

* DEVICE UNDER TEST
XDUT inp inn clk out ibias vddc 0 prism_comparator

* LOAD: the logic's flip-flop D input (clocked on CLK's falling edge) and 5 fF of wire
CWOUT out 0 5f
XCKI clk 0 0 vddl vddl ckff sky130_fd_sc_hd__inv_1
XFF ckff out 0 0 vddl vddl qff sky130_fd_sc_hd__dfxtp_1

* REAL CASE: EACH COMPARATOR WITH ITS OWN BIAS, VREFM LINE, TOP AND LOAD
VR14U vr14su 0 1.4
RR14U vr14su vr14u 100
XBIASU vr14u ibiasu ibtu ibmu ibbu vddl 0 prism_bias
RBTU ibtu vddl 1k
RBMU ibmu vddl 1k
RBBU ibbu vddl 1k
VR14D vr14sd 0 1.4
RR14D vr14sd vr14d 100
XBIASD vr14d ibiasd ibtd ibmd ibbd vddl 0 prism_bias
RBTD ibtd vddl 1k
RBMD ibmd vddl 1k
RBBD ibbd vddl 1k
RBUFMU vrefm outmu 1
XNETU outt outmu outb padtu padmu padbu vreftu vrefbu innu 0 prism_refdrv_net
LPMU padmu emu1 1n
RPMU emu1 emu2 50m
CPMU emu2 0 100n
RBUFMD vrefm outmd 1
XNETD outt outmd outb padtd padmd padbd vreftd vrefbd innd 0 prism_refdrv_net
LPMD padmd emd1 1n
RPMD emd1 emd2 50m
CPMD emd2 0 100n

* TOP: 13 pF, held at its start level until 60 ns, then floating (switch off at 1e13 Ohm, tau 130 s).
* The step source moves 0.8 V with a 150 ps edge through 700 Ohm (slower than bit 256's switch at ss_85) into 3.1 pF,
* which gives the 190 mV MSB step on 13 pF. The control script trims the start levels (VTRU, VTRD) so
* that each TOP ends exactly 0.16 mV from its INN.
VLEVU levcu 0 0.70939
VLEVD levcd 0 1.09061
VTRU levu levcu 0
VTRD levd levcd 0
VHOLD hold 0 PWL(0 1 60n 1 60.15n 0)
SHU levu inpu hold 0 swtop
SHD levd inpd hold 0 swtop
.model swtop sw vt=0.5 vh=0.1 ron=1k roff=1e13
VSTU stu 0 PWL(0 0 114.5n 0 114.65n 0.8)
VSTD std 0 PWL(0 0.8 114.5n 0.8 114.65n 0)
RSTU stu bu 700
RSTD std bd 700
CSTU bu inpu 3.1p
CSTD bd inpd 3.1p
CTU inpu 0 9.9p
CTD inpd 0 9.9p

* clock at edges k = 2 and k = 3 only: the step starts 0.3 ns after CLK falls, as the logic drives the DAC
VENR enr 0 PWL(0 0 75n 0 75.2n {vdd} 160n {vdd} 160.2n 0)
XANDR ck24 enr 0 0 vddl vddl clkr sky130_fd_sc_hd__and2_2
XDUTU inpu innu clkr outu ibiasu vddl 0 prism_comparator
XDUTD inpd innd clkr outd ibiasd vddl 0 prism_comparator
CWOUTU outu 0 5f
CWOUTD outd 0 5f
XCKIR clkr 0 0 vddl vddl ckffr sky130_fd_sc_hd__inv_1
XFFU ckffr outu 0 0 vddl vddl qffu sky130_fd_sc_hd__dfxtp_1
XFFD ckffr outd 0 0 vddl vddl qffd sky130_fd_sc_hd__dfxtp_1

* the latch regenerates in a few 10 ps: a tight truncation-error bound keeps decisions near zero exact
.options trtol=1

.control
save v(vddc) v(clk) v(out) i(vddc) v(clkr) v(outu) v(outd) v(inpu) v(innu) v(inpd) v(innd)

* START LEVELS OF THE REAL CASE
* Short passes find where each floating TOP ends (at 250 ns, after the decision at k = 3) and move its
* start level onto the target by secant steps. TOP keeps its charge, not its voltage, and the
* comparator's input capacitance differs between overload and balance, so one plain step is not enough.
* Every pass caps the step at 50 ps, as the last one does, so the final level agrees between passes to
* well below 1 uV.
* The steps go to the small trim sources, because a substituted value keeps only six digits.
tran 50p 260n 0 50p
meas tran endu find v(inpu) at=250n
meas tran endun find v(innu) at=250n
meas tran endd find v(inpd) at=250n
meas tran enddn find v(innd) at=250n
let eu = endu - endun - 0.16e-3
let ed = endd - enddn + 0.16e-3
let tu = -eu
let td = -ed
* each pass opens a new plot: the figures are carried over as variables
set stu0 = 0
set std0 = 0
set seu0 = $&eu
set sed0 = $&ed
set stu1 = $&tu
set std1 = $&td
repeat 2
  alter vtru dc = $stu1
  alter vtrd dc = $std1
  tran 50p 260n 0 50p
  meas tran endu find v(inpu) at=250n
  meas tran endun find v(innu) at=250n
  meas tran endd find v(inpd) at=250n
  meas tran enddn find v(innd) at=250n
  let eu = endu - endun - 0.16e-3
  let ed = endd - enddn + 0.16e-3
  let tu = $stu1 - eu * ($stu1 - $stu0) / (eu - $seu0)
  let td = $std1 - ed * ($std1 - $std0) / (ed - $sed0)
  set stu0 = $stu1
  set std0 = $std1
  set seu0 = $&eu
  set sed0 = $&ed
  set stu1 = $&tu
  set std1 = $&td
end
alter vtru dc = $stu1
alter vtrd dc = $std1

* trtol=1 keeps the latch's regeneration in small steps under a 50 ps ceiling; a 20 ps ceiling gave the same
* decision times within 0.01 ns at tt and ss_85, at twice the CPU time
tran 50p 1180n 0 50p
meas tran vdd_now find v(vddc) at=30n
let vh = vdd_now / 2
* a decision that never comes leaves its 1 s start value and fails the limit
let tout_p = 1
let tout_n = 1
let tout_u = 1
let tout_d = 1
* positive decision: CLK rise 3 (k = 9), OUT rises
meas tran tck_p when v(clk)=$&vh rise=3
meas tran tout_p when v(out)=$&vh rise=1 from=380n
* negative decision: CLK rise 5 (k = 18), OUT falls
meas tran tck_n when v(clk)=$&vh rise=5
meas tran tout_n when v(out)=$&vh fall=1 from=755n
* real case: k = 3 is the second rise of clkr
meas tran tck_r when v(clkr)=$&vh rise=2
meas tran tout_u when v(outu)=$&vh rise=1 from=$&tck_r
meas tran tout_d when v(outd)=$&vh fall=1 from=$&tck_r
meas tran edge_u find v(inpu) at=$&tck_r
meas tran edge_un find v(innu) at=$&tck_r
meas tran edge_d find v(inpd) at=$&tck_r
meas tran edge_dn find v(innd) at=$&tck_r
meas tran final_u find v(inpu) at=250n
meas tran final_un find v(innu) at=250n
meas tran final_d find v(inpd) at=250n
meas tran final_dn find v(innd) at=250n
* average comparator current over 8 whole periods of free-running 24 MHz
meas tran iavg avg i(vddc) from=838.333n to=1171.667n
let tdp = (tout_p - tck_p) * 1e9
let tdn = (tout_n - tck_n) * 1e9
let tdu = (tout_u - tck_r) * 1e9
let tdd = (tout_d - tck_r) * 1e9
let iua = -iavg * 1e6
let edge_u_mv = (edge_u - edge_un) * 1e3
let edge_d_mv = (edge_d - edge_dn) * 1e3
let final_u_mv = (final_u - final_un) * 1e3
let final_d_mv = (final_d - final_dn) * 1e3
echo "t_decision_ns = $&tdp"
echo "t_decision_ns = $&tdn"
echo "t_decision_ns = $&tdu"
echo "t_decision_ns = $&tdd"
echo "real_edge_up_mv = $&edge_u_mv"
echo "real_edge_dn_mv = $&edge_d_mv"
echo "real_final_up_mv = $&final_u_mv"
echo "real_final_dn_mv = $&final_d_mv"
echo "ivdd_ua = $&iua"
.endc
.end
