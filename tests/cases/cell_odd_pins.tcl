kind static
pins {A input Y}
function "!A"
