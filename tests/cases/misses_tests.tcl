test case-fails "a case that fails" -body {
    expr {1 + 1}
} -result 3

test case-passes "a case that passes" -body {
    expr {1 + 1}
} -result 2
