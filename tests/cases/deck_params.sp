* deck with the cycle numbers that the post scripts read
.param period=960p tfirst=0.5n measure=31
.param fire1=46 fire2=54 fire3=56 fire4=58
.param tarm={tfirst+8*period} tdisarm={tfirst+(measure+1)*period}
.csparam tstop={tfirst+(measure+3)*period}
