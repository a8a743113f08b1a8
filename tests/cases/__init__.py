# Deck cases: small arrays with one deliberate change each, and what each rule must find in them

from . import clean, inputs, leak, ring, tie

CASES = clean.CASES + tie.CASES + ring.CASES + leak.CASES + inputs.CASES
