* hand_pad_layout: schematic of the two metal plates of the hand layout
.subckt hand_pad_layout VSS PAD
.ends hand_pad_layout
