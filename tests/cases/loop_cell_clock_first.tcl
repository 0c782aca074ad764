kind held
stage hold1
pins {CLK clock D data C data B data A data Y output}
function "A | B | C | D"
benches {paper standby}
