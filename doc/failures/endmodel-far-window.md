# EndModel: the far window one bit early

- Seen: 480 errors in 960 bits at a good delay code (the model's link on its own test).
- Cause: the vectorised far window started one element early.
- Fix: mended, and a test compares word-by-word decisions with the periodic superposition.
