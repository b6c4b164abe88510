"""paced-ladder: numpy measurements for the benches."""
