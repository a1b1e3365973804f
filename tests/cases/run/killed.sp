run fixture: ngspice is killed by a signal after printing a figure
v1 a 0 1
r1 a 0 1k

.control
op
echo gain = 1
* The shell may or may not exec python, so its parent is either ngspice or
* the shell that ngspice started.
shell python3 -c "import os; p = os.getppid(); p = p if open('/proc/%d/comm' % p).read().strip() == 'ngspice' else int(open('/proc/%d/stat' % p).read().split()[3]); os.kill(p, 9)"
echo after = 2
.endc

.end
