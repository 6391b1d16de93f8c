# A second d_cosim instance in one run

The first system bench ran the logic and the tester as two d_cosim instances, each with
its own Icarus image. ngspice then reported "mismatched XSPICE/co-simulator input counts:
2/0" for the tester, because Icarus hosts only one design in each process.

The fix is one image for the system bench, `rovmep_system_cosim`, which holds the logic
and the tester together and still has one input vector and one output vector.
