* test mux on-resistance and off-state leakage

.include ../cells/test_mux.spice

* supply and select
VVDD vdd 0 {vdd}
VTEST test_source 0 {vdd}
RTEST test_source test 200

* on-resistance: PAD follows OUT 1 mV lower
VOUT out 0 0.55
XDUT vdd 0 test out pad test_mux
EPAD pad pad_offset out 0 1
VPADOFFSET pad_offset 0 -1m
CPAD pad 0 5p

* leakage: mux open, OUT at 0.85 V, PAD at the bottom of the range
VLEAKOUT leak_out 0 0.85
VLEAKPAD leak_pad 0 0.25
XLEAK vdd 0 0 leak_out leak_pad test_mux

.control
set num_threads=1

dc VOUT 0.25 0.85 0.01
let ron = 1m / abs(i(VOUT))
if length(ron) = 61
  let ron_min_ohm = minimum(ron)
  let ron_max_ohm = maximum(ron)
  echo "ron_min_ohm = $&ron_min_ohm"
  echo "ron_max_ohm = $&ron_max_ohm"
else
  echo "mux: on-resistance sweep incomplete"
end

* The leakage figure is defined at 85 C, whatever the corner's own temperature.
option temp=85
op
let off_leak_pa = abs(i(VLEAKOUT)) * 1e12
echo "off_leak_pa = $&off_leak_pa"
.endc

.end
