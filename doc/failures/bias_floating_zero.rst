Compensation resistor broke the bias operating point
====================================================

With the zero resistor between the amplifier output and the compensation
capacitor, the node between them floated at DC, and at the fast corner the
bias bench fell back to a transient operating point. The resistor now sits
between the capacitor and vss.
