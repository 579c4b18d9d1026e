"""The sizing loop, its spec, its bench and its publish step."""
