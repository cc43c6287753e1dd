# Pulse deck: a floating capacitor stopped the operating point

- Seen: the far pulse deck's operating point failed with a singular matrix at fckin (tt).
- Cause: the far end's clock-in pad capacitor was left on an unconnected node.
- Fix: that unused port is tied to ground.
