refbuf_offset: input offset of the three reference buffers, unity gain under their DC load
* Mismatch comes from signoff's samples; without them this prints the systematic offset.
.include $ROOT/spice/prism_bias.spice
.include $ROOT/spice/prism_refbuf_n.spice
.include $ROOT/spice/prism_refbuf_p.spice
.include $ROOT/spice/prism_refdrv.spice
.include $ROOT/spice/prism_refdrv_net.spice

* SUPPLY AND BIAS FROM THE 1.4 V BENCH REFERENCE THROUGH 100 OHM
VDD vdd 0 {vdd}
VREF vref 0 1.4
RREF vref vref14 100
XBIAS vref14 icmp ibt ibm ibb vdd 0 prism_bias
XMCMP icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the comparator's bias diode

* TAP LEVELS THROUGH A MUX PATH'S RESISTANCE (FIVE 1.8 V TRANSMISSION GATES, ABOUT 10 KOHM)
VINT vints 0 1.3
VINM vinms 0 0.9
VINB vinbs 0 0.5
RINT vints vint 10k
RINM vinms vinm 10k
RINB vinbs vinb 10k
XBT vint outt outt ibt vdd 0 prism_refbuf_n
XBM vinm outm outm ibm vdd 0 prism_refbuf_n
XBB vinb outb outb ibb vdd 0 prism_refbuf_p
XNET outt outm outb padt padm padb vreft vrefb vrefmc 0 prism_refdrv_net

* DC LOAD: THE PADS' DECOUPLING LEAKS NOTHING, SO ONLY THE NETWORK ITSELF LOADS THE OUTPUTS
CPT padt 0 100n
CPM padm 0 100n
CPB padb 0 100n

.control
op
let offset_t_mv = (v(padt) - v(vint)) * 1e3
let offset_m_mv = (v(padm) - v(vinm)) * 1e3
let offset_b_mv = (v(padb) - v(vinb)) * 1e3
echo "offset_t_mv = $&offset_t_mv"
echo "offset_m_mv = $&offset_m_mv"
echo "offset_b_mv = $&offset_b_mv"
.endc
.end
