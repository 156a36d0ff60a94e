* wraref psrr at 10 kHz at the load cload, mid-scale and code 0, on vref and on the core node vrefc

.include dut.inc
xdut vdda 0 en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  ac dec 20 100 1meg
  meas ac gain_mid find vdb(vref) at=10k
  meas ac core_mid find vdb(xdut.vrefc) at=10k
  let gain_db = vdb(vref)
  let core_db = vdb(xdut.vrefc)
  wrdata psrr_mid.dat gain_db
  wrdata psrr_core_mid.dat core_db
  set gain_mid = "$&gain_mid"
  set core_mid = "$&core_mid"
  alterparam code=0
  reset
  op
  ac dec 20 100 1meg
  meas ac gain_zero find vdb(vref) at=10k
  meas ac core_zero find vdb(xdut.vrefc) at=10k
  let gain_db = vdb(vref)
  let core_db = vdb(xdut.vrefc)
  wrdata psrr_code0.dat gain_db
  wrdata psrr_core_code0.dat core_db

  * worst of the two codes
  let psrr_mid = -$gain_mid
  let psrr_zero = -gain_zero
  let psrr_worst = psrr_mid
  if psrr_zero lt psrr_mid
    let psrr_worst = psrr_zero
  end
  let core_psrr_mid = -$core_mid
  let core_psrr_zero = -core_zero
  let core_psrr_worst = core_psrr_mid
  if core_psrr_zero lt core_psrr_mid
    let core_psrr_worst = core_psrr_zero
  end
  echo "psrr_mid_db = $&psrr_mid"
  echo "psrr_code0_db = $&psrr_zero"
  echo "psrr_db = $&psrr_worst"
  echo "psrr_core_mid_db = $&core_psrr_mid"
  echo "psrr_core_code0_db = $&core_psrr_zero"
  echo "psrr_core_db = $&core_psrr_worst"
end
.endc

.end
