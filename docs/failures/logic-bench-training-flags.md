# logic bench: PRBS flags set during training

What was seen: the first full run of the bench failed its idle and wake case, and the injected-error
case's first bring-up, on the flags 'prbs_errors' and 'prbs_resync' at the moment the sequencer
reached data.

Cause: the PRBS checker runs whenever the recovered clock does. While the loop pulls in (after the
handover, and after wake) the words can match the sequence for a few words in a row, the checker
syncs, and then counts errors and loses sync as the phase slips: true counts of words that were not
yet clean.

Fix (beryl/logic/logiccases.py): at data, the bench requires every other flag clear, clears the two PRBS
flags, and then clears the counters and checks its window of words. The logic is unchanged: a user
clears the counters after lock, as the bench does.
