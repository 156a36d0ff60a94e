* wraref psrr at 10 kHz, 2 pF load, mid-scale and code 0

.include dut.inc
xdut vdda 0 en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  ac dec 20 100 1meg
  meas ac gain_mid find vdb(vref) at=10k
  let gain_db = vdb(vref)
  wrdata psrr_mid.dat gain_db
  set gain_mid = "$&gain_mid"
  alterparam code=0
  reset
  op
  ac dec 20 100 1meg
  meas ac gain_zero find vdb(vref) at=10k
  let gain_db = vdb(vref)
  wrdata psrr_code0.dat gain_db
  let psrr_mid = -$gain_mid
  let psrr_zero = -gain_zero
  let psrr_worst = psrr_mid
  if psrr_zero lt psrr_mid
    let psrr_worst = psrr_zero
  end
  echo "psrr_mid_db = $&psrr_mid"
  echo "psrr_code0_db = $&psrr_zero"
  echo "psrr_db = $&psrr_worst"
end
.endc

.end
