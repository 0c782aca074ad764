kind held
stage hold1
pins {A data B data Y output}
function "A | B"
