"""Post scripts that turn what the jointbias benches wrote into sign-off figures."""
