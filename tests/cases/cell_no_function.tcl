kind static
pins {A input Y output}
