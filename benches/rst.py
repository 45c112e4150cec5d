# ============================================================================
# rst.py  reStructuredText of the generated documents
# ============================================================================

import textwrap

WIDTH = 96
TITLE_RULE = 37


def section_lines(sections, width=WIDTH):
    """Lines of (title, underline, paragraphs) sections.

    An underline of None makes the document's title, ruled above and below.
    A paragraph that starts with '=' is a table and is kept as it is.
    """
    lines = []
    for title, underline, paragraphs in sections:
        if underline is None:
            lines += ["=" * TITLE_RULE, title, "=" * TITLE_RULE, ""]
        else:
            lines += [title, underline * len(title), ""]
        for paragraph in paragraphs:
            wrapped = paragraph if paragraph.startswith("=") else \
                textwrap.fill(paragraph, width, break_on_hyphens=False)
            lines += [wrapped, ""]
    return lines
