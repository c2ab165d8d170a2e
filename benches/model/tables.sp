* model tables: band table runs that set and judge the VCO model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include $ROOT/benches/lib/band_chain.spice

.include $ROOT/benches/lib/en_high_shunt.spice

.control
set num_threads=1
* Trapezoidal integration at a 10 ps step reads the band table as gear did
* at 5 ps against a converged run, at two thirds of the CPU (doc/cpu.rst).
option reltol=1e-3 method=trap
let high = @vdd[dc]

* Codes 0 and 31 and the single bits set the model at five levels. The
* other 25 codes run at 0.6 V only and judge it.
compose levels values 0.3 0.55 0.6 0.65 0.9
let code = 0
while code < 32
  alter vc0 dc = high*(code - 2*floor(code/2))
  alter vc1 dc = high*(floor(code/2) - 2*floor(code/4))
  alter vc2 dc = high*(floor(code/4) - 2*floor(code/8))
  alter vc3 dc = high*(floor(code/8) - 2*floor(code/16))
  alter vc4 dc = high*floor(code/16)
  let fit = (code = 0) | (code = 31) | (code = 1) | (code = 2) | (code = 4) | (code = 8) | (code = 16)
  let level = 0
  while level < 5
    let tune = levels[level]
    if fit | (level = 2)
      alter vtune dc = tune
      tran 10p 10n 0 10p
      let vd = v(outp) - v(outn)
      meas tran tfirst when vd=0 rise=2 from=4n
      meas tran tlast when vd=0 rise=9 from=4n
      meas tran peak max vd from=4n to=10n
      let freq = 7/(tlast - tfirst)/1e6
      echo "band $&code $&tune $&freq $&peak" >> tables.txt
      destroy all
    end
    let level = level + 1
  end
  let code = code + 1
end
.endc
.end
