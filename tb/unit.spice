* kumrel_unit current table: VREG 1.2 and 1.14 V, VIN at the corner, 1.62 and 1.98 V

* FORCE
VIN vin 0 {vdd}
VEN en 0 {vdd}
VREG vreg 0 1.2

* DUT
XDUT vin 0 en vreg kumrel_unit

.control
op
let vcorner = v(vin)
set vcs = "$&vcorner"
set labels = ( corner vin162 vin198 )
set n = 1
* VEN follows VIN so the power gate sits at VSS
foreach vs $vcs 1.62 1.98
  alter VIN dc = $vs
  alter VEN dc = $vs
  dc VREG 1.14 1.2 0.06
  let iu = i(VREG) * 1e6
  let iu1140 = iu[0]
  let iu1200 = iu[1]
  echo iu_$labels[$n]_1140_ua = $&iu1140
  echo iu_$labels[$n]_1200_ua = $&iu1200
  let nn = $n + 1
  set n = "$&nn"
end
.endc
.end
