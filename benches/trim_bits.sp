trim_bits: mux4 trim delay of phase c1 at code 0, each single-bit code and code 63
* The trim fixture of benches/trim.sp; prints trim_bit_cN = delay at code N less the delay at code
* 0 (ps), for N = 1, 2, 4, 8, 16, 32 and 63. benches/gigdq.py builds the model's trim curve from
* the bit weights and checks it against code 63; the trim bench itself steps all 64 codes.
.include $ROOT/spice/ddrv.spice
.include $ROOT/benches/trim_fixture.inc
.tran 2p 1.15n
.control
compose codes values 0 1 2 4 8 16 32 63
let d = vector(8)
let k = 0
while k < 8
  let ck = codes[k]
  alterparam code = $&ck
  reset
  run
  meas tran vsup avg v(vdd) from=0 to=1n
  let half = vsup/2
  meas tran tc1 when v(c1)=$&half rise=1
  meas tran tout when v(out)=$&half rise=1
  let d[k] = (tout - tc1)*1e12
  let k = k + 1
end
let j = 0
while j < 8
  let cj = codes[j]
  let x = d[j] - d[0]
  echo "trim_bit_c$&cj = $&x"
  let j = j + 1
end
.endc
.end
