Loop gain of the charge amplifier in test mode, with the boost and the pad behind the mux
.param vdd=1.2 vref=0.6 vcm=0.85 rst_level=0 test_level={vdd} unboosted=0 target=0.85

.control
set levels = ( 0.25 0.55 0.85 )
.endc

.include loop_gain.inc
.end
