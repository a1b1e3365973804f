run fixture: an instance of a cell that no file defines
v1 a 0 1
xbad a 0 no_such_cell

.control
op
echo gain = 1
.endc

.end
