* input at which a swept figure peaks, the highest input on a tie
.control
define peakat(figure, input) vecmax((figure ge vecmax(figure)) * input)
.endc
