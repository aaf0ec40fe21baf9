* the tank inductor alone: its differential impedance at f_drive
* body of the model bench; needs no kit models
.param f_drive=2.45e9
xtank p n ct tank_inductor
vct ct 0 0
vdrive p n dc 0 ac 1

.control
ac lin 1 $f_drive $f_drive
let z = -1 / i(vdrive)
print real(z) imag(z)
quit
.endc
