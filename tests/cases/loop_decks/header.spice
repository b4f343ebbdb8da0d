* Test header for the loop decks' stand-in runs (tests/test_loop_decks.py): no kit models, the supply alone.
.param vdd=1.2 vcc=2.5
