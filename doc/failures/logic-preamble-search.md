# Burst detector misaligned a burst after a lost first bit

The first `burst_detect` looked for the start of the preamble only one word back from where it found the 1010 pattern. In the `lost_first_bit` case at bit offset 14, the first preamble bit was sampled as 0, the pattern was found in the next word, and the search back could not reach the burst's start, so the next burst was aligned at the wrong offset. The search now covers three words. A lost first bit still looks exactly like idle, so that burst is aligned two bits late and its last word takes in two idle bits, which the PRBS checker counts. Bits 2 to 4 sampled wrong are recovered.
