* Foretune bank step from code 32 to code 31

.include benches/drive.spice

Vdd vdd 0 {vdd}

* Enable high, code 32 until 200 ns, then code 31
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive
Vlow low_src 0 pwl(0 0 200n 0 200.1n {vdd})
Vhigh high_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
Xc0 low_src code0 vdd 0 pin_drive
Xc1 low_src code1 vdd 0 pin_drive
Xc2 low_src code2 vdd 0 pin_drive
Xc3 low_src code3 vdd 0 pin_drive
Xc4 low_src code4 vdd 0 pin_drive
Xc5 high_src code5 vdd 0 pin_drive

* Bank with its top held at the resonator's bias
Xbank vdd 0 en top code0 code1 code2 code3 code4 code5 foretune_bank
Vtop top 0 0.8

.control
save v(xbank.xb5_0.plate) v(xbank.xb5_31.plate)
tran 1n 3.2u 0 1n

* Settle time of a released plate, against its level at the end
let plate = v(xbank.xb5_0.plate)
let final = plate[length(plate) - 1]
let target = 0.95 * final
let crossed = -1
meas tran crossed when v(xbank.xb5_0.plate)=$&target rise=1 from=200n
if (crossed gt 200e-9) and (final gt 0.5)
  let plate_settle_ns = (crossed - 200e-9) * 1e9
  echo "plate_settle_ns = $&plate_settle_ns"
  echo "plate_final_v = $&final"
else
  echo "error: released plate did not rise"
end
.endc

.end
