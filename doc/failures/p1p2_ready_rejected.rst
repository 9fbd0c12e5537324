Word decoder ready for a ratio it rejects
=========================================

p1p2_dec raised ready for an n outside 2 to 31, while its port comment says
that the word in force is that of n. The only user, the start-up sequencer,
gets ready through an AND with valid in isarclk_ctrl, and the register block
never hands the decoder an n outside 8 to 12, so the loop never acted on it.
A new user of the port would have. ready is now low for an n that the
decoder rejects. The logic bench (0 failures in 37 cases) and the reset test
(0 unknown outputs of 915 samples) are unchanged.
