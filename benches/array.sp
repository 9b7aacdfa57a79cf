PIERT capacitor array, bit weights of the extracted layout

* The top plate is driven with 1 V at 1 MHz while every bit line and vss sit at 0 V through
* their own sources. The current in a bit line's source is then that line's capacitance to the
* top plate alone, and the top source's current is the whole load of the top plate. piert.array
* turns the table into weights, DNL and the unit's sigma. The top plate rests at half the
* supply, inside the range allowed for VCM; the kit's MIM model is linear, so the level moves
* no weight.

vtop top 0 dc {vdd/2} ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vbd bd 0 0
vvss vss 0 0

xarray top b0 b1 b2 b3 b4 b5 b6 b7 bd vss piert_cdac_array

.control
ac lin 1 1meg 1meg
let omega = 2*pi*frequency
let top = -imag(i(vtop))/omega
let b0 = imag(i(vb0))/omega
let b1 = imag(i(vb1))/omega
let b2 = imag(i(vb2))/omega
let b3 = imag(i(vb3))/omega
let b4 = imag(i(vb4))/omega
let b5 = imag(i(vb5))/omega
let b6 = imag(i(vb6))/omega
let b7 = imag(i(vb7))/omega
let bd = imag(i(vbd))/omega

* real copies in a plot of their own, since wrdata writes an AC vector as two columns
setplot new
let frequency = real(ac1.frequency)
setscale frequency
let c_top = real(ac1.top)
let c_b0 = real(ac1.b0)
let c_b1 = real(ac1.b1)
let c_b2 = real(ac1.b2)
let c_b3 = real(ac1.b3)
let c_b4 = real(ac1.b4)
let c_b5 = real(ac1.b5)
let c_b6 = real(ac1.b6)
let c_b7 = real(ac1.b7)
let c_bd = real(ac1.bd)
set wr_singlescale
set wr_vecnames
wrdata array.txt c_top c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_b6 c_b7 c_bd
.endc

.end
