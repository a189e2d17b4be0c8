# Open-loop gain read low through the DC feedback inductor

An open-loop gain check closed the DC loop with a 1 MH inductor to a 1 F capacitor. At 10 Hz that inductor is 63 MOhm from out to AC ground, which loaded the cascode output and read 55 dB where the OTA had over 80.

Fix: 1 TH, which is far above the OTA's output resistance at 10 Hz.
