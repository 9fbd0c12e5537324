Divider bench left word offsets untested
========================================

The first word schedule assumed that a new word acts in the period right
after it loads. It acts one period later, so 13 of the 66 offsets were never
exercised. The schedule now places one request in every period, and the
post script checks coverage against the period in force.
