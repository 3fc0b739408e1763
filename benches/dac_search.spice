* ----------------------------------------------------------------------------
* dac_search.spice       static trim search with the servo held
* ----------------------------------------------------------------------------

* A successive-approximation search of the DAC code on operating points, for
* each gain code in the list gains (default 4). It leaves the list codes in
* the same order and the last gain code with its code applied. Every control
* net is read back at its buffer output after each operating point, and the
* run ends with an error when one is not the intended level.

.control
if $?gains eq 0
  set gains = ( 4 )
end

* A failed operating point must stop the run. ngspice would otherwise fall
* back to a 10 us transient, which leaves the servo's filter unsettled.
set strict_errorhandling
optran 1 1 1 0 10u 0

op
let vhi = v(vdd)
set vhi = "$&vhi"
set codes = ( )

foreach g $gains
  set code = 0
  foreach b 32 16 8 4 2 1 0
    if $b gt 0
      let trial = $code + $b
    else
      let trial = $code
    end
    let sign = trial ge 32
    let mag = sign * (trial - 32) + (1 - sign) * (31 - trial)
    set sign = "$&sign"
    set bits = ( )
    foreach k 0 1 2 3 4
      let bit = mag - 2 * floor(mag / 2)
      let mag = floor(mag / 2)
      set bits = ( $bits "$&bit" )
    end
    foreach k 0 1 2 3
      let pin = ($k lt $g) * $vhi
      alter vg$k dc = $&pin
    end
    foreach k 0 1 2 3 4
      let index = $k + 1
      set index = "$&index"
      let pin = $bits[$index] * $vhi
      alter vd$k dc = $&pin
    end
    let pin = $sign * $vhi
    alter vd5 dc = $&pin
    set trial = "$&trial"
    op

    * read back
    let wrong = abs(v(xchan.xcore.int_rst) - $vhi) gt 0.1 * $vhi
    foreach k 0 1 2 3
      let wrong = wrong + (abs(v(xchan.xcore.gsel$k) - ($k lt $g) * $vhi) gt 0.1 * $vhi)
    end
    foreach k 0 1 2 3 4
      let index = $k + 1
      set index = "$&index"
      let wrong = wrong + (abs(v(xchan.xcore.dac$k) - $bits[$index] * $vhi) gt 0.1 * $vhi)
    end
    let wrong = wrong + (abs(v(xchan.xcore.dac5) - $sign * $vhi) gt 0.1 * $vhi)
    if wrong gt 0
      echo "error: control nets do not read back as gain code $g, DAC code $trial"
      quit 1
    end

    if $b gt 0
      if v(outp) - v(outn) gt 0
        set code = $trial
      end
    end
  end
  set codes = ( $codes $code )
  echo "dac code at gain code $g: $code"
end
.endc
