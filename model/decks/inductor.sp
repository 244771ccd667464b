POWQO model: admittance of the tank inductor
* ---------------------------------------------------------------------------
* inductor.sp  differential admittance of the lumped inductor
* ---------------------------------------------------------------------------

.include {header}
.include {netlist}

XL      p  n  0  inductor
Vp      p  0  dc 0 ac 0.5
Vn      n  0  dc 0 ac 0.5 180

.control
set num_threads=1
ac lin 11 2.0e9 3.0e9
let y = (i(vn) - i(vp))/2
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let yr = real(y[k])
  let yi = imag(y[k])
  echo "ind $&f $&yr $&yi"
  let k = k + 1
end
.endc
.end
