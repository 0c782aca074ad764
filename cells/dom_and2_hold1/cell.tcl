kind held
stage hold1
pins {A data B data CLK clock Y output}
function "A & B"
benches {paper standby retention}
# CLK keeps the library's 0.4 ns limit, because the cell's own mismatch retention row passes with 0.4 ns edges
load_limit 0.1
