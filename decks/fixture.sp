* gadrive fixture: {model} at {corner}, {temperature} C
* ---------------------------------------------------------------------------
* fixture.sp  pad under test with forced PAD, load and data edge
* ---------------------------------------------------------------------------
{models}
.include {netlist}
{temp_line}

* supplies
Vvddio    vddio_n    0  dc {vddio}
Vvccd     vccd_n     0  dc {vccd}

* rails and control pins
{pins}

* data pin
Vdata     data_n     0  dc 0 pulse(0 {vccd} 1n 100p 100p 1 2)

* pad forcing through an indexed knot table
Vidx      idx        0  dc 0
{knots}
Bforce    force      0  V = {knot_sum}
Vsense    force      sense  dc 0 ac 0
Rforce    sense      pad_n  {r_short}

* load
Rload     pad_n      term   {r_open}
Vterm     term       0  dc 0

Xdut {ports} {cell}
.end
