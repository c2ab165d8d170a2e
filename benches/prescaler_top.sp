* prescaler_top: highest clock at which the extracted prescaler divides by 8

* ----------------------------------------------------------------------------
* prescaler_top.sp   prescaler alone, highest dividing clock
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

vdd     vdd     0       {vdd}
ven     enr     0       {vdd}
ren     enr     en      1k

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* A 0 to 1 V pulse scaled to vdd, so that the loop below can retime it with
* alter alone. Its period and edges are set there.
vgen    unit    0       pulse(0 1 0 25p 25p 225p 500p)
egen    gen     0       unit    0       {vdd}
rgen    gen     clkin   100

* inv_16 (17.92 / 11.84 um) is the kit's inverter nearest the buffer's clk
* driver (20 / 10 um), so the first stage sees that driver's edges.
xdrive  clk     clkin   vdd     0       sg13g2_inv_16

* ----------------------------------------------------------------------------
* Prescaler and its load, the logic's input
* ----------------------------------------------------------------------------

xdut    clk     en      div8    vdd     0       caytune_prescaler
xload   div8b   div8    vdd     0       sg13g2_inv_1

* ----------------------------------------------------------------------------
* Frequency steps
* ----------------------------------------------------------------------------

* The grid rises by about 20% a step, from 2000 MHz with 2600 MHz on it, so
* that even the fast corner (near 9 GHz) fails within ten steps. At each step
* the clock runs 8 periods to start, then every div8 half-period over 4 div8
* periods must last 4 clock periods, within half a period. The first step
* that fails ends the loop, and the step below it is fmax. A crossing that is
* missing (tcross) fails its step, not the deck.
* Each step starts from zero (uic): the dynamic nodes float at either clock
* level, so the operating point fails and ngspice falls back to a transient.
.control
set num_threads=1
save vdd clk div8

compose grid values 2000e6 2600e6 3100e6 3700e6 4400e6 5300e6 6300e6 7500e6 9000e6 10800e6 13000e6 15600e6
let nsteps  = length(grid)
let edge    = 25p
let nstart  = 8
let nhalf   = 8
let nrun    = 45

let fmax    = -1
let failed  = 0
let bad     = 0
let k       = 0

while (k < nsteps) & (failed = 0) & (bad = 0)
  let freq   = grid[k]
  let period = 1/freq
  let width  = period/2 - edge
  alter @vgen[pulse] = [ 0 1 0 $&edge $&edge $&width $&period ]
  let tstep  = period/10
  let tstop  = nrun*period
  tran $&tstep $&tstop uic

  * clock swing after the start
  let half    = 0.5*v(vdd)[0]
  let tstart  = nstart*period
  let clklow  = 1e3
  let clkhigh = -1e3
  meas tran clklow  min v(clk) from=$&tstart to=$&tstop
  meas tran clkhigh max v(clk) from=$&tstart to=$&tstop
  if (clklow > 0.1*v(vdd)[0]) | (clkhigh < 0.9*v(vdd)[0])
    echo "prescaler_top: the clock does not swing rail to rail at $&freq Hz"
    let bad = 1
  end

  * every div8 half-period
  let n     = 1
  let tprev = -1
  while (n <= nhalf + 1) & (failed = 0) & (bad = 0)
    let tcross = -1
    meas tran tcross when v(div8)=$&half cross=$&n from=$&tstart
    if tcross < 0
      let failed = 1
    else
      if tprev > 0
        let ratio = (tcross - tprev)/period
        if abs(ratio - 4) > 0.5
          let failed = 1
        end
      end
      let tprev = tcross
    end
    let n = n + 1
  end

  if (failed = 0) & (bad = 0)
    let fmax = freq
  else
    echo "prescaler_top: div8 fails at $&freq Hz"
  end
  destroy all
  let k = k + 1
end

if bad > 0
  quit 1
end
if fmax < 0
  echo "prescaler_top: div8 fails at the lowest clock of the grid"
  quit 1
end
if failed = 0
  echo "prescaler_top: no step of the grid fails, so it must reach higher"
  quit 1
end
let fmax_mhz = fmax/1e6
print fmax_mhz
quit 0
.endc

.end
