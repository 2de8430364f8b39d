# Stands in for ngspice caught in the d_cosim bridge's deadlock: prints a line, then both of its
# threads wait on each other's event for ever, spending no CPU time. The ngspice runner must stop it.
import sys
import threading

print("Initial Transient Solution", flush=True)
a = threading.Event()
b = threading.Event()
t = threading.Thread(target=lambda: (a.wait(), b.set()))
t.start()
b.wait()
