* Runner test, a divider that prints one finite figure
.param top=1
vtop a 0 {top}
rupper a b 1k
rlower b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
.endc
.end
