* stagerect cross-check deck: rail monitor thresholds, hysteresis, Iq and PG at 0.7 V, measured by ngspice
*
* Independent of analysis/*.py: shares only the generated netlist and the kit's models with the gate.
* One slow triangular rail ramp 0 -> @VHI@ V -> @VLO@ V (@TR@ s each way); PG loaded by 10 fF.
*   vth_rise  rail where v(pg) = v(vdd)/2 on its last rise (the rising edge of PG)
*   vth_fall  rail where v(pg) = v(vdd)/2 on its last fall (the falling edge of PG)
*   hyst      vth_rise - vth_fall
*   iq        rail current at @VIQ@ V, the larger of the rising and the falling ramp
*   pg07      v(pg) at a @VPG@ V rail, the larger of the rising and the falling ramp
* Parameters (verify/xcheck/run.py substitutes them; to run by hand, replace them and run ngspice -b):
*   @NETLIST@ @SUBCKT@ (ports vdd pg vss) @MOS@ @TEMP@ @VHI@ @VLO@ @TR@ @T2@ @TSTEP@ @TMAX@ @VIQ@ @VPG@
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.temp @TEMP@
.include @NETLIST@
Vdd vdd 0 PWL(0 0 @TR@ @VHI@ @T2@ @VLO@)
X1 vdd pg 0 @SUBCKT@
Cl pg 0 10f
.tran @TSTEP@ @T2@ 0 @TMAX@
.control
run
let half = v(vdd) / 2
meas tran t_rise when v(pg)=half rise=last
meas tran t_fall when v(pg)=half fall=last
meas tran vth_rise find v(vdd) at=t_rise
meas tran vth_fall find v(vdd) at=t_fall
let hyst = vth_rise - vth_fall
let irail = -i(vdd)
meas tran iq_up find irail when v(vdd)=@VIQ@ rise=1
meas tran iq_dn find irail when v(vdd)=@VIQ@ fall=1
let iq = max(iq_up, iq_dn)
meas tran pg_up find v(pg) when v(vdd)=@VPG@ rise=1
meas tran pg_dn find v(pg) when v(vdd)=@VPG@ fall=1
let pg07 = max(pg_up, pg_dn)
echo "XC m vth_rise $&vth_rise"
echo "XC m vth_fall $&vth_fall"
echo "XC m hyst $&hyst"
echo "XC m iq $&iq"
echo "XC m pg07 $&pg07"
.endc
.end
