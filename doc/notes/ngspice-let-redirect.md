# `>` in a `let` became a file redirection

The self-test bench computed `let pass = pass_end > vdd_end/2` and printed an empty pass figure. The startup bench had the same trap in `(worst_end >= 0.1)`.

Cause: in an ngspice `.control` block, `>` on a command line redirects the output to a file, so the comparison never happened.

Fix: the benches use the word operators `gt` and `ge`, and print figures with `echo "pass = $&pass_bit"`. The vector is named pass_bit because `pass` is also the name of the macro's output node.
