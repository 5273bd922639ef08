magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 2000 2000
rect 3000 0 3400 2000
<< labels >>
flabel metal1 s 100 100 1900 1900 0 FreeSans 400 0 0 0 PAD
port 1 nsew signal bidirectional
flabel metal1 s 3100 100 3300 1900 0 FreeSans 400 0 0 0 VSS
port 2 nsew ground bidirectional
<< end >>
