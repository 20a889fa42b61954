* resistor_pad.spice  PAD to VSSD through a resistor whose value rises 0.4% a
* degree from 27 C (tnom), so its current names the temperature it ran at
.SUBCKT resistor_pad PAD OUT OE_N VDDIO VCCD VSSD
R1 PAD VSSD 1k tc1=0.004
ROUT OUT VSSD 1meg
ROE OE_N VSSD 1meg
.ENDS resistor_pad
