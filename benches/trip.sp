oshskewread trip: sense trip differential of the column slice
* -----------------------------------------------------------------------------
* trip.sp  sense trip differential of the column slice
* -----------------------------------------------------------------------------
* Each 4.05 ns cycle precharges both bitlines, releases them, pulls the
* selected one down through a pass device, turns the pass device off and
* fires SAE, so both lines float on their keepers at SAE as in a read. The
* control section moves the pull source between cycles and searches for the
* smallest differential that turns DOUT to 1.

.include ../build/extracted/loads.spice

* The latch decides on a race between two nearly equal discharges, and the
* default truncation tolerance moved the trip by up to 13 mV. trtol=3 and the
* flat points inside the SAE high phase, which are breakpoints that hold the
* step near 5 to 30 ps while the latch decides, kept it within 2 mV of a 5 ps
* fixed-step run at tt and ss_cold.
.option trtol=3

* =============================================================================
* Parameters
* =============================================================================
.param skew   = 2
.param sector = 0
.param sel0   = {sector == 0 ? 1 : 0}
.param skewa  = {(skew == 1 || skew == 3) ? 1 : 0}
.param skewb  = {(skew == 2 || skew == 3) ? 1 : 0}
.csparam csector = {sector}
.csparam cskew   = {skew}
.csparam cvdd    = {vdd}

VDD vdd 0 {vdd}

* =============================================================================
* Controls
* =============================================================================
* SAE stays high for 2 ns, as the macro holds it until precharge. Near the
* trip the extracted latch and its output latch need more than 1 ns at
* ss_cold, and with 1 ns DOUT kept the previous read's value over a band of
* about 75 mV, so the search found 180 or 257 mV by its path.
VPCH  pch_src 0 PWL(0 0 1.40n 0 1.45n {vdd} 4.00n {vdd} 4.05n 0) r=0
VSAE  sae_src 0 PWL(0 0 2.00n 0 2.05n {vdd} 2.150n {vdd} 2.215n {vdd}
+                   2.280n {vdd} 2.345n {vdd} 2.410n {vdd} 2.475n {vdd}
+                   2.540n {vdd} 2.605n {vdd} 2.670n {vdd} 2.735n {vdd}
+                   4.00n {vdd} 4.05n 0) r=0
VPG0  pg0_src 0 PWL(0 0 1.40n 0 1.45n {vdd*sel0} 1.65n {vdd*sel0} 1.70n 0 4.05n 0) r=0
VPG1  pg1_src 0 PWL(0 0 1.40n 0 1.45n {vdd*(1-sel0)} 1.65n {vdd*(1-sel0)} 1.70n 0 4.05n 0) r=0
VWWL  wwl_src 0 PWL(0 {vdd} 0.05n {vdd} 0.10n 0)
VE0A  e0a_src 0 PWL(0 {vdd*sel0*skewa})
VE0B  e0b_src 0 PWL(0 {vdd*sel0*skewb})
VE1A  e1a_src 0 PWL(0 {vdd*(1-sel0)*skewa})
VE1B  e1b_src 0 PWL(0 {vdd*(1-sel0)*skewb})
VSEL  sel_src 0 PWL(0 {vdd*sel0})

RPCH  pch_src pch_in 500
RSAE  sae_src sae_in 500
RPG0  pg0_src pg0_in 500
RPG1  pg1_src pg1_in 500
RWWL  wwl_src wwl_in 500
RE0A  e0a_src e0a_in 500
RE0B  e0b_src e0b_in 500
RE1A  e1a_src e1a_in 500
RE1B  e1b_src e1b_in 500
RSEL  sel_src sel_in 500

XBPCH pch_in 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
XBSAE sae_in 0 0 vdd vdd sae   sky130_fd_sc_hd__buf_8
XBPG0 pg0_in 0 0 vdd vdd pg0   sky130_fd_sc_hd__buf_1
XBPG1 pg1_in 0 0 vdd vdd pg1   sky130_fd_sc_hd__buf_1
XBWWL wwl_in 0 0 vdd vdd wwl   sky130_fd_sc_hd__buf_2
XBE0A e0a_in 0 0 vdd vdd en0a  sky130_fd_sc_hd__buf_1
XBE0B e0b_in 0 0 vdd vdd en0b  sky130_fd_sc_hd__buf_1
XBE1A e1a_in 0 0 vdd vdd en1a  sky130_fd_sc_hd__buf_1
XBE1B e1b_in 0 0 vdd vdd en1b  sky130_fd_sc_hd__buf_1
XBSEL sel_in 0 0 vdd vdd sel0  sky130_fd_sc_hd__buf_1

* SAE inputs of the other 15 columns and the wire
CSAE  sae 0 100f

* =============================================================================
* Slice and bitline loads
* =============================================================================
* WWL is high through the operating point, which writes 1 into the eight
* cells from the held write bitlines. Cells holding 1 leave no floating node
* in the read ports, which would otherwise carry charge from read to read.
XS    rbl0 rbl1 wbl wblb 0 0 0 0 0 0 0 0 wwl wwl wwl wwl wwl wwl wwl wwl
+     pch_b sae en0a en0b en1a en1b sel0 dout vdd 0 slice
RWBL  wbl  vdd 1k
RWBLB wblb 0   1k

* the other 60 rows of each sector, read ports and wire, cut from the
* extracted column
XL0   rbl0 vdd 0 bitline_rest0
XL1   rbl1 vdd 0 bitline_rest1

* DOUT into a flip-flop input and its wire
XFF   0 dout 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
CDOUT dout 0 20f

* =============================================================================
* Bitline pull-down
* =============================================================================
* One pass device on each bitline keeps the loads equal. Only the selected
* side is pulsed. The control section sets VSRC before each pull.
VSRC  vs   0    {vdd}
RS0   vs   ps0  2k
RS1   vs   ps1  2k
XP0   rbl0 pg0 ps0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the 2k source, not the device, sets the pull; off well before SAE, since a weaker source leaves the search at the bottom of its range, where this device still conducts at SAE
XP1   rbl1 pg1 ps1 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP0, so both bitlines carry the same junction

* =============================================================================
* Trip search
* =============================================================================
* The transient pauses 1.3 ns into each cycle, after DOUT of the last read
* has settled and before the next pull. Each read takes the differential at
* SAE (10% of VDD at the latch pin). The first target is the nominal trip
* of the extracted latch at pitch, fitted over supply and temperature to
* both sectors at the five corners for S2 (within 7 mV at ff_hot and 5 mV
* between fs_hot and sf_hot) and scaled for S1 and S3. The search then steps out by 6.5 mV, twice, then by doubling
* steps, until DOUT differs, then halves the bracket in source voltage until
* it spans 2 mV of differential. dv(VSRC) is near linear, so outside the bracket each
* target is reached through the local slope, scaled after the first read to
* the pass device strength that read showed. Each end of the bracket is the
* latest read on its side: at sf_hot the differential of a read moves by up
* to 4 mV with the previous read's result, so a bracket kept on the best
* differential of each side could stop shrinking.
.control
set noaskquit
save v(rbl0) v(rbl1) v(sae) v(dout)
setplot const

let vdd     = cvdd
let celsius = $temp
let period  = 4.05e-9
let tstop   = 1.3e-9
let res     = 0.002
let step    = 0.0065
let steps   = 0
let vsmax   = vdd
let guess   = 0.228 + 0.252*(vdd - 1.8) + 0.269e-3*(celsius - 27)
if cskew lt 1.5
  let guess = 0.51*guess
end
if cskew gt 2.5
  let guess = 1.17*guess
end
let slope   = -(0.70 + 0.35*(vdd - 1.8))
let vs      = vdd - 0.94 + guess/slope
let target  = guess
let have0   = 0
let have1   = 0
let dv0     = 0
let vs0     = vsmax
let dv1     = 1
let vs1     = 0
let vsb     = vs
let dvb     = 0
let n       = 0
let ok      = 0
let bad     = 0

stop when time > $&tstop
tran 20p 80n 0 100p
alter vsrc dc = $&vs

while n lt 18
  let n = n + 1
  let tstop = tstop + period
  delete all
  stop when time > $&tstop
  resume

  * read n
  let tsae = -1
  let v0 = -1
  let v1 = -1
  let vd = -1
  meas tran tsae when v(sae)=$&vdd/10 rise=$&n > /dev/null
  meas tran v0 find v(rbl0) at=$&tsae > /dev/null
  meas tran v1 find v(rbl1) at=$&tsae > /dev/null
  let tread = tstop - 20e-12
  meas tran vd find v(dout) at=$&tread > /dev/null
  if (tsae lt 0) or (v0 lt 0) or (v1 lt 0) or (vd lt -0.5)
    let bad = 1
    break
  end
  let dv = v1 - v0
  if csector gt 0.5
    let dv = v0 - v1
  end
  echo "read $&n vsrc $&vs dv $&dv dout $&vd"

  * An output still between 20% and 80% of VDD at the end of a read is a
  * decision in the balance, which only a read at the trip gives, so it
  * counts by the half of VDD it lies in.
  if (vd gt 0.2*vdd) and (vd lt 0.8*vdd)
    echo "read $&n unresolved at the end of the cycle"
  end

  * bracket
  if (n eq 1) and (dv gt 0.02) and (vs lt vdd - 1)
    let slope = dv/(vs - vdd + 0.94)
  end
  if (n gt 1) and (abs(vs - vsb) gt 0.005)
    let slope = (dv - dvb)/(vs - vsb)
  end
  if slope gt -0.1
    let slope = -0.33
  end
  let vsb = vs
  let dvb = dv
  let last = vd gt 0.5*vdd
  if last
    let dv1 = dv
    let vs1 = vs
    let have1 = 1
  else
    let dv0 = dv
    let vs0 = vs
    let have0 = 1
  end

  * next pull
  if have0 and have1
    if (dv1 - dv0 le res) or (abs(vs0 - vs1)*abs(slope) le res)
      let ok = 1
      break
    end
    let vs = (vs0 + vs1)/2
  else
    if have1
      if vs ge vsmax
        let bad = 3
        break
      end
      let target = dv1 - step
      if dv1 gt guess + step
        let target = guess
      else
        let steps = steps + 1
        if steps ge 2
          let step = 2*step
        end
      end
    else
      if vs le 0
        let bad = 4
        break
      end
      let target = dv0 + step
      if dv0 lt guess - step
        let target = guess
      else
        let steps = steps + 1
        if steps ge 2
          let step = 2*step
        end
      end
    end
    let vs = vsb + (target - dvb)/slope
    if vs gt vsmax
      let vs = vsmax
    end
    if vs lt 0
      let vs = 0
    end
  end
  alter vsrc dc = $&vs
end

* A search that did not close prints no trip_mv, and the error voids the run.
if ok
  let trip = 1000*dv1
  echo "trip_mv = $&trip"
else
  if bad eq 3
    echo "Error: trip search: DOUT is 1 at the smallest differential"
  else
    if bad eq 4
      echo "Error: trip search: DOUT stays 0 at the largest pull"
    else
      echo "Error: trip search stopped (code $&bad) after $&n reads"
    end
  end
end
.endc

.end
