"""Errnull bench measurements."""
