Loop gain of the charge amplifier during reset, with the boost and R_on in the feedback path
.param vdd=1.2 vref=0.6 vcm=0.85 rst_level={vdd} test_level=0 unboosted=0 target=0.85

.control
set levels = ( 0.85 )
.endc

.include loop_gain.inc
.end
