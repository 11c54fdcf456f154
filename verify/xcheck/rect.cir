* stagerect cross-check deck: one rectifier point measured by ngspice itself
*
* Independent of analysis/*.py: this deck shares only the generated netlist and the kit's models with the
* gate's harness. Every figure is an ngspice measurement (meas ... avg, vecmax) printed on an "XC" line.
*
* Two copies of the 5-stage tag rectifier, the same drive: XA starts ABOVE and XB BELOW a given state
* (every node shifted by +DELTA / -DELTA). Both run NCYC RF cycles; the last 50 cycles are kept and
* measured. Settling is shown here, not assumed: for every slow node (output, chain, gates, reference,
* limiter) the deck prints both copies' last-window means ("XN" lines); the copies started on either side
* must meet within the tolerance. The node names are those of the tag netlist (crates/stagerect netlister).
*
* Parameters (verify/xcheck/run.py substitutes them; to run by hand, replace them and run ngspice -b):
*   @NETLIST@ netlist file    @SUBCKT@ rectifier subckt (ports rf vout vss)    @MOS@ corner section
*   @TEMP@ temperature [C]    @AMP@ RF amplitude [V]    @NCYC@ cycles    @TSTEP@ step (1/PPC of a cycle)
*   @TSTART@ start of the kept window (NCYC-50 cycles)    @TSTOP@ NCYC cycles    @IC@ both copies' start
*   @NODES@ the slow nodes printed on XN lines
*
* Figures, per copy c (a = above, b = below), over the last 50 cycles:
*   vout   mean v(out)                         pin   mean of -v(rf)*i(Vsource): power into the port
*   pce    vout^2 / 1 MOhm / pin               vx2, vx7   mean v(drain) - v(gate) of M2 and M7 (PMOS)
*   stress max over M1..M10 and time of |Vds| and of |Vgs| against either diffusion
*   fwd    max over M2..M10 and time of v(source) - v(bulk) (bulk = drain: the forward p+/n-well bias)
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include @NETLIST@
.options method=gear reltol=1e-4
.temp @TEMP@

VA rfa 0 sin(0 @AMP@ 920e6)
XA rfa outa 0 @SUBCKT@
RLA outa 0 1e6
CLA outa 0 10p

VB rfb 0 sin(0 @AMP@ 920e6)
XB rfb outb 0 @SUBCKT@
RLB outb 0 1e6
CLB outb 0 10p

.ic @IC@
.tran @TSTEP@ @TSTOP@ @TSTART@ @TSTEP@

.control
run
echo "XC meta ncyc @NCYC@"
* the kept window: the last 50 RF cycles (the data also hold t = 0: every meas gives its window)
let tw1 = @NCYC@ / 920e6
let tw0 = (@NCYC@ - 50) / 920e6
* ---- copy a (XA: started above, XB: below)
let pa = -v(rfa) * i(va)
meas tran vout_a avg v(outa) from=$&tw0 to=$&tw1
meas tran pin_a avg pa from=$&tw0 to=$&tw1
let pce_a = vout_a * vout_a / 1e6 / pin_a
let dx2 = v(xa.b1) - v(xa.g2)
let dx7 = v(xa.a4) - v(xa.g7)
meas tran vx2_a avg dx2 from=$&tw0 to=$&tw1
meas tran vx7_a avg dx7 from=$&tw0 to=$&tw1
* main chain, drain / gate / source: M1 (nmos) vss/g1/a1, M2 b1/g2/a1, M3 a2/g3/b1, M4 b2/g4/a2,
* M5 a3/g5/b2, M6 b3/g6/a3, M7 a4/g7/b3, M8 b4/g8/a4, M9 a5/g9/b4, M10 vout/g10/a5
let d1 = 0 * v(xa.a1)
let d2 = v(xa.b1)
let d3 = v(xa.a2)
let d4 = v(xa.b2)
let d5 = v(xa.a3)
let d6 = v(xa.b3)
let d7 = v(xa.a4)
let d8 = v(xa.b4)
let d9 = v(xa.a5)
let d10 = v(outa)
let s1 = v(xa.a1)
let s2 = v(xa.a1)
let s3 = v(xa.b1)
let s4 = v(xa.a2)
let s5 = v(xa.b2)
let s6 = v(xa.a3)
let s7 = v(xa.b3)
let s8 = v(xa.a4)
let s9 = v(xa.b4)
let s10 = v(xa.a5)
let st_a = 0
let fw_a = -10
foreach k 1 2 3 4 5 6 7 8 9 10
  let g = v(xa.g$k)
  let st_a = max(st_a, vecmax(abs(d$k - s$k)))
  let st_a = max(st_a, vecmax(abs(g - s$k)))
  let st_a = max(st_a, vecmax(abs(g - d$k)))
  if $k > 1
    let fw_a = max(fw_a, vecmax(s$k - d$k))
  end
end
echo "XC a vout $&vout_a"
echo "XC a pin $&pin_a"
echo "XC a pce $&pce_a"
echo "XC a vx2 $&vx2_a"
echo "XC a vx7 $&vx7_a"
echo "XC a stress $&st_a"
echo "XC a fwd $&fw_a"
foreach n @NODES@
  let nv = v(xa.$n)
  meas tran nm avg nv from=$&tw0 to=$&tw1
  echo "XN $n a $&nm"
end
* ---- copy b (XA: started above, XB: below)
let pb = -v(rfb) * i(vb)
meas tran vout_b avg v(outb) from=$&tw0 to=$&tw1
meas tran pin_b avg pb from=$&tw0 to=$&tw1
let pce_b = vout_b * vout_b / 1e6 / pin_b
let dx2 = v(xb.b1) - v(xb.g2)
let dx7 = v(xb.a4) - v(xb.g7)
meas tran vx2_b avg dx2 from=$&tw0 to=$&tw1
meas tran vx7_b avg dx7 from=$&tw0 to=$&tw1
* main chain, drain / gate / source: M1 (nmos) vss/g1/a1, M2 b1/g2/a1, M3 a2/g3/b1, M4 b2/g4/a2,
* M5 a3/g5/b2, M6 b3/g6/a3, M7 a4/g7/b3, M8 b4/g8/a4, M9 a5/g9/b4, M10 vout/g10/a5
let d1 = 0 * v(xb.a1)
let d2 = v(xb.b1)
let d3 = v(xb.a2)
let d4 = v(xb.b2)
let d5 = v(xb.a3)
let d6 = v(xb.b3)
let d7 = v(xb.a4)
let d8 = v(xb.b4)
let d9 = v(xb.a5)
let d10 = v(outb)
let s1 = v(xb.a1)
let s2 = v(xb.a1)
let s3 = v(xb.b1)
let s4 = v(xb.a2)
let s5 = v(xb.b2)
let s6 = v(xb.a3)
let s7 = v(xb.b3)
let s8 = v(xb.a4)
let s9 = v(xb.b4)
let s10 = v(xb.a5)
let st_b = 0
let fw_b = -10
foreach k 1 2 3 4 5 6 7 8 9 10
  let g = v(xb.g$k)
  let st_b = max(st_b, vecmax(abs(d$k - s$k)))
  let st_b = max(st_b, vecmax(abs(g - s$k)))
  let st_b = max(st_b, vecmax(abs(g - d$k)))
  if $k > 1
    let fw_b = max(fw_b, vecmax(s$k - d$k))
  end
end
echo "XC b vout $&vout_b"
echo "XC b pin $&pin_b"
echo "XC b pce $&pce_b"
echo "XC b vx2 $&vx2_b"
echo "XC b vx7 $&vx7_b"
echo "XC b stress $&st_b"
echo "XC b fwd $&fw_b"
foreach n @NODES@
  let nv = v(xb.$n)
  meas tran nm avg nv from=$&tw0 to=$&tw1
  echo "XN $n b $&nm"
end
.endc
.end
