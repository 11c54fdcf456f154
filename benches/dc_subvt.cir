* stagerect bench: sg13_hv_pmos subthreshold / square-law DC characterisation
* corner {mos}  T={temp} C  device w={w}u l={l}u ng={ng}
* One common gate, four copies of the device (all sources at 0 V, pmos biased
* with negative gate and drain voltages):
*   X1  bulk = source (Vsb = 0),  |Vds| = {vds_lin} V
*   X2  bulk = drain  (rectifier connection), |Vds| = {vds_lin} V
*   X3  bulk = source (Vsb = 0),  |Vds| = {vds_sat} V (saturation)
*   X4  bulk = drain,             |Vds| = {vds_sat} V
* Bulk of X2/X4 is driven by its own source at the drain voltage, so the
* channel current (i(vdN)) and the source-bulk junction current (i(vbN))
* are recorded separately.  Sweep: Vg = -|Vgs| from {vg_start} V to {vg_stop} V
* in {vg_step} V steps (a positive Vg start reaches the leakage floor).
.lib cornerMOShv.lib {mos}
.temp {temp}
.options gmin=1e-15 abstol=1e-16 reltol=1e-5
Vg g 0 DC 0
X1 d1 g 0 0  sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Vd1 d1 0 DC -{vds_lin}
X2 d2 g 0 b2 sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Vd2 d2 0 DC -{vds_lin}
Vb2 b2 0 DC -{vds_lin}
X3 d3 g 0 0  sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Vd3 d3 0 DC -{vds_sat}
X4 d4 g 0 b4 sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Vd4 d4 0 DC -{vds_sat}
Vb4 b4 0 DC -{vds_sat}
.dc Vg {vg_start} {vg_stop} {vg_step}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {out} i(vd1) i(vd2) i(vb2) i(vd3) i(vd4) i(vb4)
.endc
.end
