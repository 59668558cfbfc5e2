* bank bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param code=0 vcm=0.55

* decode the code into bit levels
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vsupply vdd 0 {vdd}

* bits through kit buffers
vbit4 in4 0 {bit4*vdd}
vbit3 in3 0 {bit3*vdd}
vbit2 in2 0 {bit2*vdd}
vbit1 in1 0 {bit1*vdd}
vbit0 in0 0 {bit0*vdd}
xdrive4 bank4 in4 vdd 0 sg13g2_buf_1
xdrive3 bank3 in3 vdd 0 sg13g2_buf_1
xdrive2 bank2 in2 vdd 0 sg13g2_buf_1
xdrive1 bank1 in1 vdd 0 sg13g2_buf_1
xdrive0 bank0 in0 vdd 0 sg13g2_buf_1

* differential drive of the tank nodes
vdrivep outp 0 dc {vcm} ac 0.5
vdriven outn 0 dc {vcm} ac 0.5 180
xdut outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank

.control
let omega = 2*pi*2.44e9
let high = @vsupply[dc]

* every code, bits set by alter
let code = 0
while code < 32
  let level4 = floor(code/16)*high
  let level3 = (floor(code/8)-2*floor(code/16))*high
  let level2 = (floor(code/4)-2*floor(code/8))*high
  let level1 = (floor(code/2)-2*floor(code/4))*high
  let level0 = (code-2*floor(code/2))*high
  alter vbit4 dc = $&level4
  alter vbit3 dc = $&level3
  alter vbit2 dc = $&level2
  alter vbit1 dc = $&level1
  alter vbit0 dc = $&level0
  ac lin 1 2.44e9 2.44e9
  let y = -i(vdrivep)
  let cbank = imag(y)/omega*1e15
  let qbank = imag(y)/real(y)
  echo "cbank.$&code = $&cbank"
  if code = 0
    echo "cbank0_ff = $&cbank"
    echo "qbank0 = $&qbank"
  end
  if code = 31
    echo "cbank31_ff = $&cbank"
    echo "qbank31 = $&qbank"
  end
  let code = code + 1
end
.endc
.end
