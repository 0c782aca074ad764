kind tie
pins {HI output LO output}
function {HI 1 LO 0}
benches {standby}
