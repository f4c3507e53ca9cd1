* test mux on-resistance and the pad current with the mux open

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

* pad current with the mux open: PAD held at either rail, OUT at either end of its range
VLEAK1 pad1 0 0
VLEAK2 pad2 0 0
VLEAK3 pad3 0 {vdd}
VLEAK4 pad4 0 {vdd}
VLOW out_low 0 0.25
VHIGH out_high 0 0.85
XLEAK1 vdd 0 0 out_low pad1 test_mux
XLEAK2 vdd 0 0 out_high pad2 test_mux
XLEAK3 vdd 0 0 out_low pad3 test_mux
XLEAK4 vdd 0 0 out_high pad4 test_mux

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

op
let pad_na = abs(vector(4))
let pad_na[0] = 1e9*abs(i(VLEAK1))
let pad_na[1] = 1e9*abs(i(VLEAK2))
let pad_na[2] = 1e9*abs(i(VLEAK3))
let pad_na[3] = 1e9*abs(i(VLEAK4))
let pad_leak_na = maximum(pad_na)
echo "pad_leak_na = $&pad_leak_na"
.endc

.end
