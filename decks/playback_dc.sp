* gadrive playback model: {model} column {column}, {state}
* ---------------------------------------------------------------------------
* playback_dc.sp  IBIS tables as sources on a resistive load
* ---------------------------------------------------------------------------
{subckt}

Vpu_ref   pu_ref  0  dc {vddio}
Vpc_ref   pc_ref  0  dc {vddio}

Xbuffer   pad_n   pu_ref  0  pc_ref  0  {subckt_name} ku={ku} kd={kd}

Rload     pad_n   term  1e12
Vterm     term    0     dc 0
.end
