Pump dn steering broke before it made
=====================================

The dump switch of the dn branch opened about 35 ps before its vctrl switch
closed, so the source node sagged and took about 3.5 fC a cycle from vctrl,
worth about 70 ps of static phase error. The PFD now orders its outputs so
that every dump switch opens after its vctrl switch has closed.
