* hand_pad_layout: schematic with a port that the layout does not draw
.subckt hand_pad_layout VSS PAD OUT
.ends hand_pad_layout
