kind analog
pins {A input Y output}
function "!A"
