"""The tree that the study's runs read, and which results a committed table may hold.

A result is recorded only on a committed tree. On a tree with uncommitted changes it is a trial,
made only with --trial, kept in the results file with its mark and never written into a table
under doc/. The documents and the tables that the study writes are left out of the question,
because writing them changes no result and the study writes them between its parts.
"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# paths whose changes do not change a result
UNCOUNTED = ("doc",)
TRIAL_MARK = "-dirty"


class TreeError(RuntimeError):
    pass


def _git(root, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise TreeError("git is not installed") from None
    if done.returncode != 0:
        raise TreeError(f"git {' '.join(arguments)} failed in {root}: {done.stderr.strip() or done.returncode}")
    return done.stdout


def describe(root=ROOT, trial=False):
    """The commit to record beside a result: the short hash of a committed tree, or with trial the
    hash marked -dirty where the tree has uncommitted changes. Without trial such a tree is refused."""
    commit = _git(root, "rev-parse", "--short", "HEAD").strip()
    if not commit:
        raise TreeError(f"{root}: git names no commit")
    changed = _git(root, "status", "--porcelain", "--", ".", *(f":!{path}" for path in UNCOUNTED)).strip()
    if not changed:
        return commit
    if not trial:
        first = changed.splitlines()[0].strip()
        raise TreeError(f"the tree has uncommitted changes ({first} and {len(changed.splitlines()) - 1} more); "
                        "commit them, or give --trial for results that no table will hold")
    return commit + TRIAL_MARK


def add_trial(parser):
    parser.add_argument("--trial", action="store_true",
                        help="run on a tree with uncommitted changes; its results are marked and left out of every table")


def runs_commit(parser, arguments, *writes):
    """The commit for a call's runs, after its arguments are read: a trial may name no table or chart
    to write, and a tree with uncommitted changes ends the call unless it is a trial."""
    if arguments.trial and any(writes):
        parser.error("a trial writes no table or chart")
    try:
        return describe(ROOT, arguments.trial)
    except TreeError as error:
        raise SystemExit(f"study: {error}") from None


def stamp(figures, commit):
    """A result as it is recorded: its figures, the commit, and the trial's mark where it is one."""
    return figures | {"commit": commit} | ({"trial": True} if commit.endswith(TRIAL_MARK) else {})


def committed(figures):
    """Whether a result may stand in a committed table: it names a commit, and not a trial's."""
    commit = figures.get("commit") if isinstance(figures, dict) else None
    return (isinstance(commit, str) and bool(commit) and commit != "unknown" and not figures.get("trial")
            and TRIAL_MARK not in commit and "uncommitted" not in commit)


def split(results):
    """(results that a table may hold, the count of those left out)."""
    if not isinstance(results, dict) or not all(isinstance(figures, dict) for figures in results.values()):
        raise TreeError("the results are not a table of figures by key")
    kept = {key: figures for key, figures in results.items() if committed(figures)}
    return kept, len(results) - len(kept)


def by_commit(results):
    """'N on commit A, M on commit B' over the results."""
    counts = {}
    for figures in results.values():
        commit = figures.get("commit", "unknown")
        counts[commit] = counts.get(commit, 0) + 1
    return ", ".join(f"{count} on commit {commit}" for commit, count in sorted(counts.items()))


def provenance(results, left_out):
    """The comment lines that open a table: how many results, on which commits, and how many trial
    or uncommitted results were left out."""
    lines = [f".. the {len(results)} results were run {by_commit(results) or 'on no commit'}."]
    if left_out:
        lines.append(f".. {left_out} results from trees with uncommitted changes are not in this table.")
    return lines
