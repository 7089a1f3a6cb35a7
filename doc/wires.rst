Doubled wire loads
==================

.. Tables written by benches/wires.py
.. End of the tables written by benches/wires.py
