Output noise estimate: the reset sample plus the amplifier in compute mode
* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs. The
* reset run gives the noise frozen when the switch opens: after release the loop returns COL
* to its reference, so that sample reaches OUT as v(out) - v(col)/beta, with beta = Cf over all
* of COL's capacitance, about 0.45. The compute run gives
* the amplifier's own noise at OUT, integrated from 10 kHz, since the 100 ns cycle and the
* 100 MOhm DC path both act only below that.
.param vdd=1.2 vref=0.6 vcm=0.85 rst_level={vdd} test_level=0 unboosted=0 target=0.85 beta=0.45
.include loop.inc

Eservo srv 0 vol='vcm + 0.2*tanh(50*(v(out) - target))'
RDC srv col 100meg
ESAMPLE sample 0 vol='v(out) - v(col)/beta'
.option rshunt=1e12

.control
set num_threads=1
let results = vector(2)
noise v(sample) Vprobe dec 20 1e4 1e10
let results[0] = 1e6*onoise_total
alterparam rst_level = 0
reset
noise v(out) Vprobe dec 20 1e4 1e10
let results[1] = 1e6*onoise_total
let reset_uv = results[0]
let amplifier_uv = results[1]
let noise_uv = sqrt(reset_uv^2 + amplifier_uv^2)
print reset_uv amplifier_uv noise_uv
.endc
.end
