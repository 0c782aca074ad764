kind static
kind static
pins {A input Y output}
function "!A"
