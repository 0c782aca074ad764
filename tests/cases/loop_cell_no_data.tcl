kind held
stage hold1
pins {CLK clock Y output}
function "CLK"
benches {paper standby}
