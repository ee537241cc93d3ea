"""The commit that a generated table names, and the tracked files that differ from it."""

import subprocess


def head(root):
    """(short commit of HEAD, sorted tracked files changed since it); raises OSError or
    subprocess.CalledProcessError where git cannot tell."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short=7", "HEAD").strip()
    dirty = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines())
    return commit, dirty
