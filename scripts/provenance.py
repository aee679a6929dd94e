"""The commit that a generated record was made on."""

import subprocess


def commit_label(root):
    """'commit abc1234', marked when tracked files differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}"
