kind static
pins {A input Y output}
function "A"
benches {standby}
