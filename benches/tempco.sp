* tempco: settled VREF over temperature at a fixed supply
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

* A DC sweep over temperature lands on false points between the running and
* the zero-current states, so each point is a transient from enable.
.control
save v(vref)
let points = 34
let sweep_temperature = vector(points)*5 - 40
let sweep_vref = vector(points)
let index = 0
while index < points
  let point = sweep_temperature[index]
  option temp = $&point
  tran 20n 100u
  unlet settled
  meas tran settled avg v(vref) from=95u to=100u
  let sweep_vref[index] = settled
  destroy all
  let index = index + 1
end

* TABLE FOR THE BOX METHOD
set wr_singlescale
set wr_vecnames
setplot new
let temperature = const.sweep_temperature
let vref = const.sweep_vref
setscale temperature
wrdata tempco.dat vref
* VREF at 25 C, the grid point nearest 27 C
let at25 = vref[13]
echo "vref_v = $&at25"
.endc
.end
