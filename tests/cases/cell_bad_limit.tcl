kind held
stage hold1
pins {A data CLK clock Y output}
function "A"
load_limit tenth
