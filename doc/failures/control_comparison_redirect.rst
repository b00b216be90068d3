Comparison in a .control line taken as a redirect
=================================================

The convert bench wrote an empty code and left a file named ``half)`` in its run folder.
ngspice parses ``>`` in a control command as output redirection, even inside ``let``, so
``(b6 > half)`` sent the output to a file.
The benches compare with the ``gt`` operator instead.
