kind held
stage hold1
pins {A data B data CLK clock Y output}
function "A + B"
benches {paper standby retention}
