* wraref psrr at 10 kHz at the load cload, on vref and on the core node vrefc, at mid-scale, code 0 and code 31
* code 0 has every trim switch on and code 31 none, so the two ends of the switches' gate coupling are both run

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  foreach code 16 0 31
    if $code ne 16
      alterparam code=$code
      reset
      op
    end
    ac dec 20 100 1meg
    meas ac gain find vdb(vref) at=10k
    meas ac core find vdb(xdut.vrefc) at=10k
    let gain_db = vdb(vref)
    let core_db = vdb(xdut.vrefc)
    if $code eq 16
      wrdata psrr_mid.dat gain_db
      wrdata psrr_core_mid.dat core_db
      set tag = mid
    else
      wrdata psrr_code{$code}.dat gain_db
      wrdata psrr_core_code{$code}.dat core_db
      set tag = code{$code}
    end
    let psrr_code = -gain
    let psrr_core_code = -core
    echo "psrr_{$tag}_db = $&psrr_code"
    echo "psrr_core_{$tag}_db = $&psrr_core_code"
    set psrr_{$tag} = "$&psrr_code"
    set core_{$tag} = "$&psrr_core_code"
  end

  * the worst of the three codes
  compose psrr_codes values $psrr_mid $psrr_code0 $psrr_code31
  compose core_codes values $core_mid $core_code0 $core_code31
  let psrr_worst = vecmin(psrr_codes)
  let core_worst = vecmin(core_codes)
  echo "psrr_db = $&psrr_worst"
  echo "psrr_core_db = $&core_worst"
end
.endc

.end
