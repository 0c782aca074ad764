kind static
pins {A input Y drive}
function "!A"
