Wire models
===========

A bus net is read from SPEF into an RC tree rooted at the driving pin. Every node
carries its grounded capacitance, and every edge from a parent to a child is either a
lumped resistor (as SPEF gives it, with the capacitance sitting at the nodes) or a
uniform RC line of total resistance R and total capacitance C (as the thesis's
segments are when the tree is built in code). On this tree we compute, bottom-up, the
first three moments of the admittance seen looking downstream into every node, the pi
model that matches them, and, top-down, the Elmore delay of every node. The method is
O'Brien and Savarino's, as given in the interconnect-delay thesis, section 3.2. Our copy
of the thesis is a scanned text whose equations are garbled, so the recursion is derived
again below and every coefficient here is the one the code uses (mebus/wire/moments.py).

Reading SPEF
------------

``mebus.wire.spef`` reads the header units (``*T_UNIT``, ``*C_UNIT``, ``*R_UNIT``,
``*L_UNIT``), the name map, and for each ``*D_NET`` its ``*CONN``, ``*CAP`` and ``*RES``
sections. Values are kept in SI units. A coupling capacitor of the net is connected to
ground at the net's own node and counted once, which is what a timer does when it does
not model the aggressor. The root of the tree is the driving pin: the pin given with
``--from``, else the net's single output connection, else the single output of the cell
given with ``--driver``.

The reader stops with the file, the line and the reason on a resistor that closes a loop,
a node with no resistive path to the driving pin, a negative value, a unit it does not
know, a missing ``*C_UNIT`` or ``*R_UNIT``, a min:typ:max triplet, a coupling capacitor
with both ends (or neither) on the net, and any line it cannot parse. Nothing is written
in that case. Reduced nets (``*R_NET``) and inductances are refused the same way.

Admittance moments
------------------

Let Y_j(s) be the admittance looking into node j with everything upstream removed, and
expand it about s = 0:

.. math::

   Y_j(s) = y_{1,j} s + y_{2,j} s^2 + y_{3,j} s^3 + \dots

There is no DC path to ground, so the constant term is zero. A leaf with capacitance
C_j has Y_j = s C_j exactly. At a node with several children the branch admittances are
in parallel, so the moments add (the thesis's equations 3.9 to 3.11), and the node's own
capacitance adds to y1:

.. math::

   y_{k,j} = [k = 1]\, C_j + \sum_{\text{children } m} y_{k,j,m}

where y_{k,j,m} is the moment of branch m seen at node j, after its edge.

Across a lumped resistor
~~~~~~~~~~~~~~~~~~~~~~~~

A resistor R in series with a load Y_L gives

.. math::

   Y = \frac{Y_L}{1 + R Y_L} = Y_L - R Y_L^2 + R^2 Y_L^3 - \dots

and collecting powers of s, with Y_L = y_1 s + y_2 s^2 + y_3 s^3:

.. math::

   y_1' = y_1, \qquad
   y_2' = y_2 - R y_1^2, \qquad
   y_3' = y_3 - 2 R y_1 y_2 + R^2 y_1^3 .

Across a uniform RC line
~~~~~~~~~~~~~~~~~~~~~~~~

A uniform line of total R and C has the chain matrix

.. math::

   \begin{pmatrix} A & B \\ C_c & A \end{pmatrix}, \quad
   A = \cosh\theta,\; B = R \frac{\sinh\theta}{\theta},\; C_c = s C \frac{\sinh\theta}{\theta},
   \quad \theta^2 = s R C ,

so the admittance at its near end is Y = (C_c + A Y_L) / (A + B Y_L). With
cosh θ = 1 + sRC/2 + (sRC)²/24 + … and sinh θ / θ = 1 + sRC/6 + (sRC)²/120 + …,
expanding to third order in s gives

.. math::

   y_1' &= y_1 + C \\
   y_2' &= y_2 - R\,(y_1^2 + C y_1 + C^2/3) \\
   y_3' &= y_3 - R\,(2 y_1 y_2 + C y_2)
           + R^2\,(y_1^3 + \tfrac{4}{3} C y_1^2 + \tfrac{2}{3} C^2 y_1 + \tfrac{2}{15} C^3)

These are the thesis's equations 3.6 to 3.8. With C = 0 they reduce to the lumped form
above, which is why the code has one function for both kinds of edge. An open line
(Y_L = 0) gives C, −RC²/3 and 2R²C³/15, the first terms of sC·tanh θ / θ.

The pass runs once over the tree from the leaves up. At every node it applies the edge
formula to each child's moments and adds the results with the node's own capacitance.

Pi model
--------

The pi model of the thesis's section 3.2 (C_near at the node, R_pi, then C_far) has the
admittance

.. math::

   Y_\pi(s) = s\,C_{near} + \frac{s\,C_{far}}{1 + s R_\pi C_{far}}
            = s\,(C_{near} + C_{far}) - s^2 R_\pi C_{far}^2 + s^3 R_\pi^2 C_{far}^3 - \dots

and matching the three moments gives the thesis's equations 3.12 to 3.14:

.. math::

   C_{far} = \frac{y_2^2}{y_3}, \qquad R_\pi = -\frac{y_3^2}{y_2^3}, \qquad C_{near} = y_1 - C_{far} .

A passive tree has y2 < 0 < y3, and the code refuses moments that are not. Where nothing
resistive lies downstream (y2 = y3 = 0, a pure capacitance) the pi model is the lumped
capacitance y1 with R_pi = C_far = 0.

Example: 1 kOhm and 100 fF as one uniform line give C_far = 5C/6 = 83.3 fF,
R_pi = 12R/25 = 480 Ohm and C_near = 16.7 fF. The same R and C as one lumped section
give C_far = 100 fF, R_pi = 1 kOhm and C_near = 0.

Elmore delay
------------

The Elmore delay is computed top-down. The root starts at R_D·y1 for a source resistance
R_D in front of it (0 when delays start at the driving pin). Each child adds its edge
resistance times the capacitance the edge charges:

.. math::

   T_{child} = T_{parent} + R\,\left(\frac{C}{2} + y_{1,child}\right)

where C is the edge's own distributed capacitance (0 for a lumped resistor) and
y_{1,child} is all capacitance at and below the child. The same delays follow from the
moments, because −y2 at the root equals the sum of C_k·T_k over all nodes; the tests use
that identity. The scaled Elmore delay is ln 2 times the Elmore delay.

``mebus net`` prints, for every sink, the Elmore and scaled Elmore delays from the
driving pin for rising and falling edges (the sink pins' rise and fall capacitances from
the corner's Mebus library are added at their nodes when ``--corner`` is given) and, for
every node, y1, y2, y3 and the pi model. The effective capacitance (ECM and IECM), their
top-down delays and the driver stage that uses ``--slew`` are not built yet and stand on
signoff/pending.

How the models are checked
--------------------------

The case nets in tests/cases/ are written twice by their generator, as SPEF and as an
independent SPICE RC netlist, so a fault in our SPEF reader cannot hide in the reference.

- ``ac-moments``: ngspice runs an AC analysis of the driving-point admittance of each
  SPICE copy at frequencies scaled to the net. A least-squares fit of the low-frequency
  series gives y1, y2 and y3, which must agree with ours within 0.1% (y1, y2) and 1% (y3).
- ``net-check``: OpenSTA reads the same SPEF with the kit's Liberty. Its wire capacitance
  and its Elmore delay to every sink (with the sink pins' capacitances) must agree with
  ours, and with a hand sum by the path-resistance formula from the generator's own
  element list, within 1%. OpenSTA must read every case with no error and no warning.
  On a bus net OpenSTA treats the disabled drivers' Z pins as drivers, not loads, so it
  gives no Elmore delay to them and they are held to the hand sum alone. Their pin
  capacitances still load the net in both tools.

Both checks are part of ``mebus check --nets`` and of ``make check``.
