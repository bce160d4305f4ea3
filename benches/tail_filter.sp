* dalo_tail_filter: capacitance of C_t from the tail's drain to vdd at 2 f0
vdd vdd 0 {vdd}

* The tail's drain is held 0.9 V under vdd, near its steady level. The test voltage is AC only.
vtail tail 0 dc {vdd-0.9} ac 1

xfilter vdd tail dalo_tail_filter

.control
set num_threads=1
save vtail#branch
ac lin 1 4.9g 4.9g

let admittance = -i(vtail)
let c_pf = imag(admittance)/(2*pi*frequency)*1e12
let c_value = real(c_pf)
if c_value > 0
  echo "c_pf = $&c_value"
else
  echo "c_pf: no capacitive current into tail"
end
.endc
.end
