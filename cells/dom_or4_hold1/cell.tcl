kind held
stage hold1
pins {A data B data C data D data CLK clock Y output}
function "A | B | C | D"
benches {paper standby retention}

# CLK keeps the library's 0.4 ns limit, because the cell's own mismatch retention row passes with 0.4 ns edges
load_limit 0.1
