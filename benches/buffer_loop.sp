Caytune buffer self-bias loop phase margin
* ----------------------------------------------------------------------------
* buffer_loop.sp   phase margin of the buffer's self-bias loop
* ----------------------------------------------------------------------------

* Run by benches/buffer_loop.py, which writes buffer_open.spice: the extracted
* buffer with its inp-side feedback resistor taken off o1p onto the port fb.
* A series voltage (vinject) and a shunt current (iinject) are injected there
* in two AC runs, and the loop gain is combined from both (Middlebrook's
* double injection), so that the stage-1 output keeps the resistor's load
* and the resistor keeps the stage's drive.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include buffer_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param rtank = 300

* ----------------------------------------------------------------------------
* Supplies and tank
* ----------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vcm     cm      0       {vdd}
ven     en_s    0       {vdd}
ren     en_s    en      1k
rsp     cm      inp     {rtank}
rsn     cm      inn     {rtank}

* ----------------------------------------------------------------------------
* Buffer, opened at fb, and its prescaler load
* ----------------------------------------------------------------------------

xbuf    inp inn en clk vdd 0 o1p fb                            caytune_buffer_open
vinject fb      o1p     dc 0 ac 1
iinject 0       fb      dc 0 ac 0
.include $ROOT/benches/lib/prescaler_load.spice

.include $ROOT/benches/lib/en_high_shunt.spice

* ----------------------------------------------------------------------------
* Loop gain and phase margin
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Every measure is sent to /dev/null, so that only the figures reach the log.

* voltage injection
ac dec 50 100k 100g
let voltage_ratio = -v(o1p)/v(fb)

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 100k 100g
let current_ratio = i(vinject)/(1 - i(vinject))

let gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let magnitude = mag(gain)
let phase = 180/pi*cph(gain)

* A failed measure keeps its old value, so each starts from an impossible one.
let crossover = -1
let phase_at = 1000
meas ac crossover when magnitude=1 fall=1 > /dev/null
meas ac phase_at find phase at=$&crossover > /dev/null

if (crossover gt 0) and (phase_at lt 1000) and (magnitude[0] gt 1)
  let pm_deg = 180 + phase_at
  print pm_deg
else
  echo "buffer_loop: no loop-gain crossover, no figure"
end
.endc

.end
