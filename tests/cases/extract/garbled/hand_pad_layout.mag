magic
tech sky130A
<< metal1 >>
rect 0 0 two thousand
<< labels >>
flabel metal1 s
