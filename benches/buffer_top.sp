* buffer_top: extracted buffer alone, clk duty cycle from the tank at 1.68 and 2.35 GHz

* The drawn buffer, driven as the tank drives it: 0.2 V peak a side in
* antiphase (0.4 V peak differential) about vdd, the centre tap, through
* 300 ohm a side. clk drives the prescaler's first stage, one caytune_tspc,
* whose output drives the second stage's clock input. After 5 ns for the
* self-bias, the duty cycle of clk at vdd/2 is measured over eight periods,
* at each of the two ends of the band in turn. signoff supplies the
* extracted caytune_buffer.
.include $ROOT/build/xschem/caytune_tspc.spice

vdd     vdd   0  {vdd}
vcm     cm    0  {vdd}
ven     enr   0  {vdd}
ren     enr   en 1k

* tank, 0.2 V peak a side in antiphase; the frequency is set in .control
vsp     sp    cm  sin(0  0.2 1.68g)
vsn     sn    cm  sin(0 -0.2 1.68g)
rsp     sp    inp 300
rsn     sn    inn 300

xbuf    inp inn en clk vdd 0          caytune_buffer
* the prescaler's first stage and, as its load, the second stage's clock input
xdiv1   clk  en div2 vdd 0            caytune_tspc
xdiv2   div2 en div4 vdd 0            caytune_tspc

.control
set num_threads=1
save clk
set figures = ( )
set failed = 0
let nper = 8
foreach freq 1.68e9 2.35e9
  alter @vsp[sin] = [ 0  0.2 $freq ]
  alter @vsn[sin] = [ 0 -0.2 $freq ]
  let tstop = 5e-9 + (nper + 1.5)/$freq
  tran 2p $&tstop 0 2p
  let vh = 0.5*@vdd[dc]
  * the first rise after 5 ns, then each fall and the next rise; a failed
  * measure keeps its old value, so each starts from an impossible one
  let t0 = -1
  meas tran t0 when v(clk)=$&vh rise=1 td=5n > /dev/null
  let rprev = t0
  let high = 0
  let good = t0 gt 5e-9
  let k = 1
  while k le nper
    let kk = k + 1
    let tf = -1
    let tr = -1
    meas tran tf when v(clk)=$&vh fall=$&k td=$&t0 > /dev/null
    meas tran tr when v(clk)=$&vh rise=$&kk td=5n > /dev/null
    if (tf le rprev) or (tr le tf)
      let good = 0
    end
    let high = high + tf - rprev
    let rprev = tr
    let k = k + 1
  end
  if good
    let duty = 100*high/(rprev - t0)
    set figures = ( $figures $&duty )
    echo "buffer_top: $freq Hz, duty $&duty % over $&nper periods from $&t0 s"
  else
    echo "buffer_top: $freq Hz, a measure failed"
    set failed = 1
  end
end
if $failed
  echo "buffer_top: no figure (a measure failed)"
  quit 1
end
foreach duty $figures
  echo "duty_pct = $duty"
end
.endc
.end
