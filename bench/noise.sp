* wraref output noise, 10 Hz to 100 kHz, from .noise

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  noise v(vref) vsupply dec 20 10 100k
  setplot noise1
  wrdata noise.dat onoise_spectrum
  setplot noise2
  let vn = 1e6*onoise_total
  echo "vn_uvrms = $&vn"
end
.endc

.end
